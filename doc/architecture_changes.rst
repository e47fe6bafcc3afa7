Changes to the architecture
===========================

The circuit follows the block plan, with the changes below. Each was made
because the planned form failed in simulation, and the failures are
described in the design failures document.

First stage (righolt_stage1)
----------------------------

The pairs and tails run near moderate inversion, as the plan's bias rules
ask. M1 to M4 are 8 fingers of W 12 L 1 and each tail sink is 16 fingers of
W 12 L 2, the sink unit that every VBN mirror in the IP repeats. M5/M6 are
32 fingers of W 15 L 0.5, with a VSG of 1.169 V at ss_cold. L 0.5 was taken
over L 1 because M7/M8 repeat the same finger and GP's capacitance sets the
slow range's second pole; it costs about 2.5 dB of loop gain against L 0.8
(ro5 near 35 kohm against 126 kohm at ss_cold), and the loop gain is 37 to
41 dB instead of the planned 46 dB.

The stage has a FAST input that the plan does not give it. Each pair's Rs is
four series segments, and a switch on FAST shorts the middle two, so Rs is
2.6 kohm in the fast range and 7.8 kohm in the slow one. With a quarter of
the tail current and the lower gm of the slow range, 2.6 kohm let each pair
switch fully at full scale. The load and degeneration resistors are equal
segments interleaved in the layout, as the plan asks.

A 5 pF capacitor from Y to VDD damps a common-mode resonance near 2.5 MHz
between Y and the outputs.

Bias (righolt_bias)
-------------------

The VBN diode is five sink fingers, so every mirror on VBN is a whole number
of fingers at the same density. The fast range's share of the reference is
three W 4 fingers of the reference pfet, because a single W 12 device gave
13% less current per um.

VFG comes from one input-pair finger at its own density over a resistor.
The plan asks for a replica of the pair's and the tail's own fingers; the
tail part is a resistor here, sized so that every tail keeps 50 mV above its
VDSAT at every corner (the stack bench), because a fixed drop cannot follow
the tails' VDSAT, which is 0.08 V at ss_cold and 0.12 V at ff_hot. The
reset-time copy of the replica is 21 units of its own devices.

VBN carries about 20 pF of sink gates. While FGRST is high a copy of the
reference four times as large joins it, so that the tails carry their
current before the gates are released.

Floating gates (righolt_fgate)
------------------------------

Each gate has a second pseudo-resistor chain from its own plate, three units
against one unit to VFG (two units from each plate for the common-mode sense
and reference gates), so the dividers keep their ratio at DC and the loops
keep feedback at DC. The plate switches are low-Vt transmission gates of W 40
and W 128, each device gate with its own inverter, and the reset switches are
low-Vt transmission gates (the switch bench). The plates on OUTP and OUTN
follow OUTSEL and the input plates INSEL.

The feedback dividers' fixed plates are about 10 fF larger than the input
dividers', which returns the closed-loop gain that the finite loop gain
loses at tt (the function bench's gain error went from +1.75% and +1.1% to
+0.5% and less than 0.1% at tt, fast and slow range, schematic).

Output stage (righolt_stage2)
-----------------------------

M7/M8 are 24 fingers of M5's finger, so each carries three quarters of M5's
current. The sinks' fixed share (M9b/M10b) is 20 sink fingers, with 2 more
switched in by FAST, and the trim share on CMC (M9a/M10a) 5 sink fingers, so
the balance sits near CMC = VBN. The counts follow from M5's current, which
holds the pairs' 32 fingers and a quarter of the fast path's tail, less
about 2 fingers for M7's lower VSD and the tails' lower VDS against their
references (measured in the loop bench). The sinks' gates sit on VBN.

The stage takes OUTSEL and INSEL. While OUTSEL is low both switch pairs are
closed (A, B, Y, GP and GN joined). From OUTSEL until INSEL the stage tracks
without a break, so both loops act on the outputs before the input plates
return. Afterwards S1/S2 follow PHI and S3/S4 PHINO as planned.

Miller capacitors are 0.47 pF with 1.2 kohm in series (0.55 pF cost
settling at ss_cold and ff_hot; design failures, Bias across corners,
attempt 12).

The plan couples the sinks' gates to GP through Cb with a return through Rb
to VBN, which boosts both output edges in a slew and gave the common-mode
loop a phase lead. Its return left a doublet of 35 to 40 ns in the step
response at ss_hot, and with fewer fixed fingers its residue grew, so the
gates sit on VBN. Without the boost (below) the common-mode loop keeps 57
degrees or more in every state without the coupling's lead.

Common-mode feedback (righolt_cmfb)
-----------------------------------

The fast path's tail is 16 sink fingers in both ranges and 16 more in the
fast range (256 uA fast, 32 uA slow), and its FGREF side drains into A and
B in two halves of 50 um2.

The plan's low-frequency boost is left out. As a lag of finite gain on the
same error as the slow path, it and the slow path settled anywhere along a
line set by their offsets: at ss_cold its output ended 0.34 V below its
reference, with its halves nearly off, and the slow path's time constant
grew by the boost's gain to 2.5 to 3 us, which the wake-up showed as a
creep of the held output (design failures, Common mode at the wake-up).
Without it M5/M6 carry no current of the boost.

The slow path's pair runs 1 uA into 6 pF in hold, as before, and 8 uA in
track, when an extra tail joins it on PHI. In hold it alone holds the
common mode, and more gain there cut that loop's margin to 3 to 31
degrees, while in track the fast path holds the common mode and the slow
path can take CMC to its balance within the wake-up's few clocks. While OUTSEL is low both
outputs are tied to CMC and Rz is bypassed, so the sinks run as diodes
against M7/M8 and Ccmc stores the trim level that balances them. The plan
(design review G4) holds CMC on a diode level instead and leaves the outputs
free; that version left the outputs at the level that power-down gave them
and missed the wake rows by far at every corner (design failures, Wake-up
with OUTSEL, attempts 1 to 5), and the tie was restored.

Clock generator (righolt_clkgen)
--------------------------------

PHI rises only after the HOLD pin, with its load, has fallen below
mid-supply, plus a delay of about 0.3 ns for the next stage's switch. The
maximum HOLD load is 100 fF.

Its first netlist was typed out from a table of device sizes by a script
that is not kept. The SPICE file is the source and is edited directly.

Wake-up sequencer (righolt_seq)
-------------------------------

The sequencer has a fourth output, OUTSEL. It rises on the falling CLKQ edge
that follows edge 3 and falls at once whenever FGRST rises (PD, or a rerun
after a change of FAST), through a negative-edge flip-flop reset by PD and a
gate with the FGRST flip-flop.

READY rises on edge 6 after a release, as planned, but two clocks later
after a rerun that a change of FAST started, because the slow range run from
a fast clock kept about a sixth of its error from clock to clock and one
sample was marked valid 1.2 to 1.7 mV off (design failures, FAST changed
while running).

First stage without bleed sources
---------------------------------

Bleed pfets beside M5/M6 raised A by about 30 mV at ss_cold in the first
circuit, but made A a high-impedance node for common-mode current whenever
the pairs drew less than the bleed, and every large step then started a
period-two cycle of the output common mode. They were removed.

Common-mode sense ratio
-----------------------

The plan's common-mode sense divider has a ratio near 0.2. The fast path's
W 100 gates on FGCM and FGREF brought it down to about 0.10, which multiplied
every gate offset on those nodes by ten at the outputs. The sense capacitors
are larger and the fixed ones smaller, for a ratio near 0.25.

