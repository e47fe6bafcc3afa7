Layout of the first stage
=========================

The first stage (righolt_stage1) is the one drawn cell of the IP. It is
drawn by the Magic Tcl script ``layout/righolt_stage1.tcl``, which places the
kit's device generators in arrays and routes them on metal2 and metal3.
``make layout`` runs the script with Magic in batch and writes
``build/layout/righolt_stage1.gds`` and a picture of it. The device sizes are
kept in tables at the top of the script, so a change of W, L or finger count
is one line.

.. image:: layout.png
   :width: 200

Floorplan
---------

The cell is 53.2 um wide and 259.5 um tall (13,808 um²). Six arrays are
stacked from bottom to top, each in its own guard ring.

=====  ====================  ==================  =========================
Array  Devices               Ring                Rows
=====  ====================  ==================  =========================
tail   T1P, T1N, T2P, T2N    p+ tap on VSS       2 rows of 8 fingers
degen  Rs1, Rs2              p+ tap on VSS       one row
input  M1, M2, M3, M4        p+ tap on VSS       4 rows of 8 fingers
load   Ra, Rb                p+ tap on VSS       one row
diode  M5, M6                n+ tap on VDD       4 rows of 12 fingers
bleed  M11, M12              n+ tap on VDD       2 rows of 8 fingers
=====  ====================  ==================  =========================

The two pfet arrays share one n-well, 1.5 um above the load ring. A tap
strip on the ring's net is placed between adjacent transistor rows. Each row
has its gate contacts on the side of its gate tracks, at the bottom of even
rows and at the top of odd ones.

Every net of a row runs on its own horizontal metal2 track across the array.
Nets that leave an array go down or up a metal3 column outside the rings,
with the P side's nets on the left and the N side's nets on the right. Y,
VBN and VBP have a column on each side. The sources of the tails and of the
pfets reach their ring through metal2 and via1. Signal ports are labelled on
metal3 at the lower end of their column, VSS on the metal1 of the bottom ring
and VDD on the metal1 of the top ring.

Devices
-------

Every transistor is split into fingers of one diffusion each, and netgen
combines the parallel fingers before the sizes are compared.

=============  ===========  ====  =======  ===============
Device         Type         L     W        Fingers
=============  ===========  ====  =======  ===============
M1 to M4       nfet_01v8    2     48       8 of 6
tails          nfet_01v8    2     48       4 of 12
M5, M6         pfet_01v8    1.4   360      24 of 15
M11, M12       pfet_01v8    3     144      8 of 18
Rs1, Rs2       res_high_po  4.5   1.41     1
Ra, Rb         res_high_po  36    0.35     1
=============  ===========  ====  =======  ===============

Each resistor is drawn as one device. The kit's model gives every
res_high_po instance its own head resistance, so series segments of the same
total length simulate higher than the schematic's single device: Rs drawn as
two halves gives 1592 ohm against 1314 ohm, and Ra drawn as four quarters
39.7 kohm against 36.8 kohm (tt). Netgen accepts either form, because it adds
the lengths of series segments.

Matching
--------

The transistor arrays are common centroid. Each row is mirrored about the
array's vertical axis, and the devices of each neighbouring pair trade
places from one row to the next. The script checks that every device's
centroid lies at the array's centre and stops otherwise. Each row ends in one
dummy finger on each side, with gate, drain and source shorted to the ring.

=====  =============================  =============================
Array  Even rows (dummies not shown)  Odd rows
=====  =============================  =============================
tail   T1P T1N T2P T2N T2N T2P T1N    T1N T1P T2N T2P T2P T2N T1P
       T1P                            T1N
input  M1 M2 M3 M4 M4 M3 M2 M1        M2 M1 M4 M3 M3 M4 M1 M2
diode  M5 M6 M6 M5 M5 M6 M6 M5 M5     M6 M5 M5 M6 M6 M5 M5 M6 M6
       M6 M6 M5                       M5 M5 M6
bleed  M11 M12 M12 M11 M11 M12 M12    M12 M11 M11 M12 M12 M11 M11
       M11                            M12
=====  =============================  =============================

Each resistor pair is placed side by side between two dummies of the same
width, whose ends are tied to the ring (dummy, Rs1, Rs2, dummy, and likewise
for Ra and Rb). With one device per resistor the pairs cannot share a
centroid, so a linear gradient along the row enters Rs1 against Rs2 and Ra
against Rb. A common-centroid resistor pair needs the schematic to carry the
halves as separate series devices.

Verification
------------

The figures below come from one ``signoff run -j 2
signoff/righolt_core.toml`` on the committed script after ``make layout``.
``make layout`` takes about 2 s and the run took 11.5 minutes.

=====================================  =====================================
Check                                  Result
=====================================  =====================================
DRC, the kit's KLayout deck            0 errors
DRC, Magic's full rules                0 errors
LVS, Magic extraction and netgen       match, 16 devices and 11 ports
Extracted wiring capacitance           1579 fF in all, capacitance only
Planted layout fault                   caught by LVS
Phase margin, slow range (fast=0)      56.5 to 75.1 degrees
Phase margin, fast range (fast=1)      no value at any corner
Verdict                                SIGNOFF FAIL (spec only)
=====================================  =====================================

The wiring capacitance of the signal nets is larger than the schematic's
former estimates of 10 fF at A, B and Y and 3 fF at the sources.

====================  =========================
Net                   Wiring capacitance (fF)
====================  =========================
A, B                  244, 243
Y                     166
S1P, S1N, S2P, S2N    89 to 93
VBP, VBN              83, 59
FG1P to FG2N          47 to 57
====================  =========================

The phase margin row is measured on the loop bench with the extracted cell
and the other blocks as schematics. The table gives the tracking loop's
margin with the next stage's switch open and closed. At ff_hot in the slow
range the schematic gives 72.8 and 59.5 degrees in the same bench, so the
layout's wiring costs about 3 degrees there.

=========  ===================  ===================  ===================
Corner     fast=0, open         fast=0, closed       fast=1
=========  ===================  ===================  ===================
tt         72.0                 62.1                 no value
ss_cold    71.9                 75.1                 no value
ss_hot     69.9                 65.5                 no value
ff_cold    73.0                 59.0                 no value
ff_hot     69.7                 56.5                 no value
=========  ===================  ===================  ===================

In the fast range the bench's operating point is not the tracking state. At
every corner the AC analysis starts from a point with both outputs near
55 mV (tt) and CMC near 5 mV, the common-mode loop gain never crosses 0 dB,
and the differential loop reads 110 to 141 degrees at 3.5 to 7.4 MHz (at tt
with the switch open it does not cross at all). Signoff rejects these runs
because the measures found nothing. The
schematic reached the tracking state in the same bench at tt (70.8 to 77.3
degrees), but only by the path of ngspice's gmin stepping. A transient of
the loop bench's common-mode copy with both loops closed and CLK high, run
from both starting states, swings both outputs together between the rails
in the fast range, with a period near 5 us for the schematic and near 2.5 us
for the extracted cell. In the slow range the same transient settles at
0.895 V. The failure therefore lies in the fast range's common-mode loop
and not in the layout.

The planted layout fault (``tests/faults/stage1_open_drain.patch``) removes
the via between the drain stripe of one M2 finger and the B track. The run
of the fault check reported that finger as a ninth nfet_01v8 in the layout
with a floating drain, and LVS failed as required.

Not run
-------

Antenna rules and density rules were not checked, because the configuration
does not ask for them. Wire resistance was not extracted (capacitance only).
The main configuration (``signoff/righolt.toml``), whose loop, sfdr and step
benches simulate this layout through its ``layout`` key, was not run in full
with the layout in place. Its loop bench was run once at tt in the slow range
and took the extracted cell (72.0 and 62.1 degrees). No mismatch run and no
run at the crossings of the specification's ranges used the extracted
netlist.
