Design failures
===============

Each entry is a failure met while building the first transistor circuit, with
its cause and the fix that went into the circuit or bench. Figures come from
scratch simulations of the schematic at tt unless a corner is named.

Floating gates in a DC operating point
--------------------------------------

The first operating point put the divider gates at 1.36 to 1.44 V instead of
near VFG (1.02 V), and a smaller gmin made ngspice fall back to a transient
operating point with every node wrong. The pseudo-resistors conduct about
1e-14 S at zero bias, far below gmin and the junction leakage of the reset
switch, so a DC solution cannot represent a gate that holds charge. The loop
bench therefore gives each floating gate 1 Gohm to VFG and 3 Gohm from its
plate, in the ratio of its capacitors. They set the DC point and have no
effect above 1 kHz. The same limit prevents a simulated check of the DC loop
gain that the plate-to-gate pseudo-resistors provide.

Reset switch did not pass VFG
-----------------------------

With a pfet_01v8 reset switch (body on VDD) the gates reached only 0.6 V
while VFG was 1.15 V. Passing 1.15 V leaves the switch a source-gate voltage
barely above its body-shifted threshold. The reset switches are now
pfet_01v8_lvt.

Common-mode loop oscillated
---------------------------

The first common-mode loop crossed at 16 MHz with a phase margin of -61
degrees. Its crossover lay above a lightly damped pair of poles near 2.5 MHz,
formed by the local common-mode node Y (about 6 pF of M5/M6 gate behind R/2)
and the outputs, whose common-mode capacitance is multiplied through Cc. A
5 pF capacitor from Y to VDD removes the resonance, the common-mode sink share
on CMC was cut to about 40 uA, and the sense pair runs at 1 uA per side with
its tail on VBN, so the loop slows down with the output stage in the slow
range. The loop now crosses between 0.35 and 2 MHz with 63 degrees or more in
track.

Outputs railed during wake-up
-----------------------------

While the plates sit at VCM both loops are open, and the outputs ran to a
rail within 20 ns. On release the common-mode loop needed more than a
microsecond to return. Four changes were needed before the common mode
started near VCM at INSEL:

* both outputs are tied to CMC while INSEL is low, so the sinks run as diodes
  against M7/M8 and CMC stores the balancing gate voltage;
* the output stage keeps both switch pairs closed while INSEL is low, so GP
  sits on A and Y and the outputs carry no Miller-multiplied common-mode
  capacitance; the tie then settles in a few ns instead of about 80 ns;
* Rz is bypassed meanwhile, because the 4 pF behind it lagged the tie by
  68 ns and CMC fell 70 mV when the tie opened;
* the VFG replica runs at 120 uA, because at 60 uA VFG was still 43 mV low on
  edge 3.

A replica of the output stage for CMC was tried first and failed, because it
takes the difference of two nearly equal currents and its enable switch was
enough to change the sign.

Common mode dragged by class AB slewing
---------------------------------------

With a fixed sink, a full-scale step boosted only the pfet side, and each
slew moved the output common mode by up to 1 V. With a low common mode the
feedback pair's tail left saturation and the common mode latched towards a
rail. The sinks now follow GP through Cb, so both edges are boosted and the
common-mode charge of a slew largely cancels.

Sink coupling moved the held output
-----------------------------------

Three versions of the Cb coupling failed before the present one:

* refreshing the sink gates to VBN at the start of every hold changed the
  sink current by an amount that depends on how far GP moved in the track
  phase, and the open-loop output settled to a different, signal-dependent
  value (HD3 near -58 dBc from this alone);
* a 10 ns Rb without the refresh let the gates relax during hold, so the
  output recovered from the next stage's charge with a 16 ns tail, and the
  first sample after a full-scale change was 20 mV off;
* a 0.5 us Rb left the gates displaced after a large step, and the output
  wandered by 5 to 10 mV through a 150 ns track phase.

The sink gates now follow GP for about 6 ns and are held on VBN through every
hold phase, so the push-pull covers the slew and the hold sees a fixed sink.

Generated sequencer hid its cells
---------------------------------

Listing the mapped sequencer as a cell of the sign-off configuration made the
kit's standard cells inside it unknown to the simulator. The decks now
include the generated netlist, and the sign-off command supplies the kit
cells.

Phase margin arithmetic
-----------------------

The first phase margins in the loop bench came out as whole degrees, and a
phase of +8 degrees at crossover was reported as 188 degrees. ngspice's %
operator works on integers, and the margin must be taken to the nearer of
+180 and -180 degrees. The bench now wraps the phase with floor().

Next stage's switch too slow for the bench
------------------------------------------

With a transmission gate of W 2/4 um the next stage's 2 pF followed the
output with a time constant of about 11 ns near mid-supply, where the pfet
is nearly off, and a full-scale change left 4.6 mV on the capacitor at the
end of hold. The bench's next stage now uses W 8/16 um, which keeps HOLD's
load within the stated 100 fF. The held value is read 1 ns before HOLD
falls, while that switch is still closed, because the switch's own charge
injection (about 2.3 mV at 0.5 V differential) belongs to the next stage.

Faster common-mode loop in the fast range
-----------------------------------------

A 0.25 pF Ccmc in the fast range, switched to 4 pF in the slow one, held the
output common mode within about 1.5 mV through a track phase, but the loop
rang in hold (an overshoot equivalent to a phase margin below zero).
Combined with moving Cb to Y during hold, the common mode fell into a
period-two cycle between 0.2 and 1.7 V and the function error reached
212 mV. Both were dropped. Ccmc went from 4 to 6 pF instead, which brought
the hold-state margin estimate from 50 to 53 degrees up to 57 to 60 degrees at
tt and ff_cold.
