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

The cell is 66.1 um wide and 199.8 um tall (13,210 um²). Six arrays are
stacked from bottom to top, each in its own guard ring.

======  ====================  ==================  =========================
Array   Devices               Ring                Rows
======  ====================  ==================  =========================
tail    T1P, T1N, T2P, T2N    p+ tap on VSS       4 rows of 8 units
degen   Rs1, Rs2              p+ tap on VSS       one row of 8 segments
switch  Ss1, Ss2              p+ tap on VSS       one row of 8 units
input   M1, M2, M3, M4        p+ tap on VSS       2 rows of 8 units
load    Ra, Rb                p+ tap on VSS       one row of 4 segments
diode   M5, M6                n+ tap on VDD       2 rows of 16 units
======  ====================  ==================  =========================

A unit is two fingers on one diffusion, with the drain stripe between the
gates and a source stripe on each side. The switches are the exception. The
kit's generator puts the gate contacts of fingers shorter than 0.26 um on
alternate sides of the diffusion, so the L 0.15 switches are drawn one
finger to a unit. The switch array sits directly above the degeneration
ring, so the switched nodes stay short. The tail rows are the longest
(54.7 um with their dummies) and set the width of every ring. The diode rows
are 44.5 um long and the input rows 34.7 um. The pfet array sits in an
n-well 1.5 um above the load ring. A tap strip on the ring's net is placed
between adjacent transistor rows. Each row has its gate contacts on the side
of its gate tracks, at the bottom of even rows and at the top of odd ones,
and the two gate pads of a unit are joined on metal1.

Every net of a row runs on its own horizontal metal2 track across the array.
Nets that leave an array go down or up a metal3 column outside the rings,
with the P side's nets on the left and the N side's nets on the right. Y
and VBN have a column on each side. The switched nodes share columns with
nets of other heights: RS1A and RS2A run in the lower parts of the FG1P and
FG2P columns, RS1B and RS2B in those of FG1N and FG2N, and FAST in the part
of the A column below the input array. The sources of the tails and of the
pfets reach their ring through metal2 and via1. Signal ports are labelled on
metal3 at the lower end of their column (FAST included), VSS on the metal1 of
the bottom ring and VDD on the metal1 of the top ring. The nodes between
resistor segments have no port, and RS1, RS2, RA and RB stay inside their
array.

Devices
-------

Netgen combines the parallel fingers of each transistor before the sizes are
compared. Ra and Rb are two equal segments in series. Rs1 and Rs2 are four
segments each, an outer one of L 4.5 at each end and two middle ones of
L 8.5, and the switch of each pair (Ss1, Ss2) shorts the middle two when
FAST is high. Each segment is its own device in the schematic (Xrs1a, Xrs1c,
Xrs1d and Xrs1b for Rs1, joined at RS1A, RS1 and RS1B).

=============  ===========  ====  =======  =====================
Device         Type         L     W        Fingers or segments
=============  ===========  ====  =======  =====================
M1 to M4       nfet_01v8    1     96       8 of 12 (4 units)
tails          nfet_01v8    2     192      16 of 12 (8 units)
Ss1, Ss2       nfet_01v8    0.15  20       4 of 5 (4 units)
M5, M6         pfet_01v8    0.5   480      32 of 15 (16 units)
Rs1, Rs2       res_high_po  4.5   1.41     2 outer in series
Rs1, Rs2       res_high_po  8.5   1.41     2 middle in series
Ra, Rb         res_high_po  17.5  0.35     2 in series
=============  ===========  ====  =======  =====================

Because two fingers share each drain stripe, the extracted drain areas equal
the schematic's ad (13.92 um² for each input device, 27.84 um² for each tail
and 69.6 um² for M5 and M6). With one finger on each diffusion the drains on
A and B would carry twice that junction area. The four single fingers of a
switch give 5.8 um² on each side, the values of the schematic's one W 20
finger.

The kit's model gives every res_high_po instance its own head resistance, so
a resistor drawn in segments simulates higher than one device of the total
length. The schematic is sized with every head counted, so the drawn
segments and the simulated ones are the same devices.

Matching
--------

The transistor arrays are common centroid. Each row is mirrored about the
array's vertical axis, and the devices of each neighbouring pair trade
places from one row to the next. The script checks that every device's
centroid lies at the array's centre and stops otherwise. Each row ends in one
dummy unit on each side, with gate, drain and source shorted to the ring.
Every entry below is a unit of two fingers.

=====  ===============================  ===============================
Array  Even rows (dummies not shown)    Odd rows
=====  ===============================  ===============================
tail   T1P T1N T2P T2N T2N T2P T1N T1P  T1N T1P T2N T2P T2P T2N T1P T1N
input  M1 M2 M3 M4 M4 M3 M2 M1          M2 M1 M4 M3 M3 M4 M1 M2
diode  M5 M6 M6 M5, four times          M6 M5 M5 M6, four times
=====  ===============================  ===============================

The switch row reads Ss1 Ss2 Ss2 Ss1 Ss1 Ss2 Ss2 Ss1 between its dummies, so
the two switches are a common-centroid pair as well.

The resistors are interleaved in their own rows. The degeneration row reads
dummy, Rs1a, Rs2a, Rs2c, Rs1c, Rs1d, Rs2d, Rs2b, Rs1b, dummy, so the outer
segments are interleaved A B B A and the middle ones B A A B. The load row
reads dummy, Ra1, Rb1, Rb2, Ra2, dummy. In both rows the segments of each
resistor that have one length lie equally far on either side of the row's
centre, so a linear gradient along the row shifts the two resistors of a
pair equally, in the slow range and with the middle segments shorted. The
script checks this for every resistor and stops otherwise. Each dummy copies
the segment beside it (W 1.41 L 4.5 in the degeneration row), and its ends
are tied to the ring. The ends of the segments alternate along each series
chain, so the script puts the outer ends (S1P, S1N, A, B and Y) and the
middle nodes RS1 and RS2 below the row, and RS1A, RS1B, RS2A, RS2B, RA and RB
above it. A node that stays in the row is a metal2 jumper on a track of its
own, and a node that leaves it takes a net track to its column.

Verification
------------

``signoff run signoff/righolt_core.toml`` on this drawing ended in SIGNOFF
PASS. The KLayout and the Magic DRC found no violation, and netgen matched
the extracted netlist to ``circuits/righolt_stage1.spice`` (24 devices and
11 ports, 19 nets once parallel fingers and series segments are combined).
``signoff extract signoff/righolt_core.toml righolt_stage1`` repeats the
match alone in a few seconds.

The loop bench on the extracted cell gave tracking-loop phase margins from
65.5 deg (ff_hot, slow range) to 88.2 deg (ss_cold, fast range), against at
least 55 deg. The table gives the margin with the next stage's switch
closed, which is the lower of the two tracking states at every corner.

========  ==========  ==========
Corner    Fast range  Slow range
========  ==========  ==========
tt        71.9        67.9
ss_cold   77.7        71.9
ss_hot    73.0        68.3
ff_cold   71.2        67.7
ff_hot    68.5        65.5
========  ==========  ==========

The planted layout fault (``tests/faults/stage1_open_drain.patch``) removes
the via between the shared drain stripe of the first M2 unit and the B track,
which leaves an eleventh nfet_01v8 with a floating drain in the layout. The
faults check of the same run passed, and the patch applied to a copy of the
project, followed by ``make layout`` and ``signoff extract``, gave a
mismatch (11 nfet_01v8 in the layout against 10 in the schematic, parallel
fingers combined).

Not run
-------

Antenna rules and density rules are not checked, because the configuration
does not ask for them. Wire resistance is not extracted (capacitance only).
No run at the crossings of the specification's ranges used the extracted
netlist.
