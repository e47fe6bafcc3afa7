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

The cell is 66.1 um wide and 183.3 um tall (12,119 um²). Five arrays are
stacked from bottom to top, each in its own guard ring.

=====  ====================  ==================  =========================
Array  Devices               Ring                Rows
=====  ====================  ==================  =========================
tail   T1P, T1N, T2P, T2N    p+ tap on VSS       4 rows of 8 units
degen  Rs1, Rs2              p+ tap on VSS       one row of 4 segments
input  M1, M2, M3, M4        p+ tap on VSS       2 rows of 8 units
load   Ra, Rb                p+ tap on VSS       one row of 4 segments
diode  M5, M6                n+ tap on VDD       2 rows of 16 units
=====  ====================  ==================  =========================

A unit is two fingers on one diffusion, with the drain stripe between the
gates and a source stripe on each side. The tail rows are the longest
(54.7 um with their dummies) and set the width of every ring. The diode rows
are 44.5 um long and the input rows 34.7 um. The pfet array sits in an
n-well 1.5 um above the load ring. A tap strip on the ring's net is placed
between adjacent transistor rows. Each row has its gate contacts on the side
of its gate tracks, at the bottom of even rows and at the top of odd ones,
and the two gate pads of a unit are joined on metal1.

Every net of a row runs on its own horizontal metal2 track across the array.
Nets that leave an array go down or up a metal3 column outside the rings,
with the P side's nets on the left and the N side's nets on the right. Y
and VBN have a column on each side. The sources of the tails and of the
pfets reach their ring through metal2 and via1. Signal ports are labelled on
metal3 at the lower end of their column, VSS on the metal1 of the bottom ring
and VDD on the metal1 of the top ring. The middle nodes of the resistors
(RS1, RS2, RA and RB) stay inside their array and have no port.

Devices
-------

Netgen combines the parallel fingers of each transistor before the sizes are
compared. Every resistor is two equal segments in series, and each segment
is its own device in the schematic (Xrs1a and Xrs1b through RS1, for
example).

=============  ===========  ====  =======  =====================
Device         Type         L     W        Fingers or segments
=============  ===========  ====  =======  =====================
M1 to M4       nfet_01v8    1     96       8 of 12 (4 units)
tails          nfet_01v8    2     192      16 of 12 (8 units)
M5, M6         pfet_01v8    0.5   480      32 of 15 (16 units)
Rs1, Rs2       res_high_po  4.5   1.41     2 in series
Ra, Rb         res_high_po  17.5  0.35     2 in series
=============  ===========  ====  =======  =====================

Because two fingers share each drain stripe, the extracted drain areas equal
the schematic's ad (13.92 um² for each input device, 27.84 um² for each tail
and 69.6 um² for M5 and M6). With one finger on each diffusion the drains on
A and B would carry twice that junction area.

The kit's model gives every res_high_po instance its own head resistance, so
a resistor drawn as two segments simulates higher than one device of the
total length. The schematic is sized with both heads counted, so the drawn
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

The resistor pairs are interleaved A B B A in their own rows, which read
dummy, Rs1a, Rs2a, Rs2b, Rs1b, dummy in the degeneration row and dummy, Ra1,
Rb1, Rb2, Ra2, dummy in the load row. Both segments of each resistor are
equally far from the row's centre, so a linear gradient along the row shifts
the two resistors of a pair equally. The dummies have the width and length of
the segments, and their ends are tied to the ring. The two segments of each
resistor are joined by a metal2 jumper on its own track above the row (RS1,
RS2, RA and RB), and all outer ends leave on the net tracks below the row.

Verification
------------

``signoff run signoff/righolt_core.toml`` on this drawing found no
violation in the KLayout or the Magic DRC, and netgen matched the extracted
netlist to ``circuits/righolt_stage1.spice`` (24 devices and 14 nets once
parallel fingers and series segments are combined). ``signoff extract
signoff/righolt_core.toml righolt_stage1`` repeats the match alone in a few
seconds.

The phase-margin row of that run gave no value. The loop bench found no
0 dB crossing of the slow common-mode path (the cm_slow figures) in the
tracking states at any corner, and the schematic of the same circuit gives
the same at tt and ff_cold. The tracking-loop margins that it printed lie
between 67.2 deg (ff_hot, slow range) and 105.6 deg (ss_hot, fast range),
all extracted.

The planted layout fault (``tests/faults/stage1_open_drain.patch``) removes
the via between the shared drain stripe of the first M2 unit and the B track,
which leaves a ninth nfet_01v8 with a floating drain in the layout. The
faults check of the same run passed, and the patch applied to a copy of the
project, followed by ``make layout`` and ``signoff extract``, gave a
mismatch (9 nfet_01v8 in the layout against 8 in the schematic).

Not run
-------

Antenna rules and density rules are not checked, because the configuration
does not ask for them. Wire resistance is not extracted (capacitance only).
No run at the crossings of the specification's ranges used the extracted
netlist.
