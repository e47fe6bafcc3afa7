Layout of the first stage
=========================

The first stage (righolt_stage1) is the one drawn cell of the IP. It is
drawn by the Magic Tcl script ``layout/righolt_stage1.tcl``, which places the
kit's device generators in arrays and routes them on metal2 and metal3.
``make layout`` runs the script with Magic in batch and writes
``build/layout/righolt_stage1.gds``, and ``make layout-png`` draws the
picture below with KLayout. The device sizes are
kept in tables at the top of the script, so a change of W, L or finger count
is one line.

.. image:: layout.png
   :width: 200

Floorplan
---------

The cell is 47.5 um wide and 215.6 um tall (10,247 um²). Five arrays are
stacked from bottom to top, each in its own guard ring.

=====  ====================  ==================  =========================
Array  Devices               Ring                Rows
=====  ====================  ==================  =========================
tail   T1P, T1N, T2P, T2N    p+ tap on VSS       2 rows of 8 fingers
degen  Rs1, Rs2              p+ tap on VSS       one row
input  M1, M2, M3, M4        p+ tap on VSS       4 rows of 8 fingers
load   Ra, Rb                p+ tap on VSS       one row
diode  M5, M6                n+ tap on VDD       4 rows of 12 fingers
=====  ====================  ==================  =========================

The pfet array sits in an n-well 1.5 um above the load ring. A tap
strip on the ring's net is placed between adjacent transistor rows. Each row
has its gate contacts on the side of its gate tracks, at the bottom of even
rows and at the top of odd ones.

Every net of a row runs on its own horizontal metal2 track across the array.
Nets that leave an array go down or up a metal3 column outside the rings,
with the P side's nets on the left and the N side's nets on the right. Y
and VBN have a column on each side. The sources of the tails and of the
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
=====  =============================  =============================

Each resistor pair is placed side by side between two dummies of the same
width, whose ends are tied to the ring (dummy, Rs1, Rs2, dummy, and likewise
for Ra and Rb). With one device per resistor the pairs cannot share a
centroid, so a linear gradient along the row enters Rs1 against Rs2 and Ra
against Rb. A common-centroid resistor pair needs the schematic to carry the
halves as separate series devices.

Verification
------------

The drawn stage has no bleed sources. An earlier version with M11 and M12
beside M5/M6 passed DRC and LVS and was dropped with them (see the
architecture changes). The figures of the present cell come from the
sign-off run of ``signoff/righolt_core.toml`` in CI, whose DRC, LVS, fault
and phase-margin results are listed in the README. ``signoff extract
signoff/righolt_core.toml righolt_stage1`` matched the schematic while the
bleed array was being removed.

The planted layout fault (``tests/faults/stage1_open_drain.patch``) removes
the via between the drain stripe of one M2 finger and the B track, which
leaves a ninth nfet_01v8 with a floating drain in the layout, and LVS must
fail.

Not run
-------

Antenna rules and density rules are not checked, because the configuration
does not ask for them. Wire resistance is not extracted (capacitance only).
No run at the crossings of the specification's ranges used the extracted
netlist.
