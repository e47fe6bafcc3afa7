Changes to the architecture
===========================

The first transistor circuit follows the block plan, with the changes below.
Each was made because the planned form failed in simulation. The failures are
described in the design failures document.

Output stage (righolt_stage2)
-----------------------------

The plan drives M9/M10 from CMC alone and does not boost the sink. In the
circuit each sink is split:

* M9b/M10b (nfet_01v8, W 48, L 1) mirror a tail device from VBN, about
  240 uA in the fast range. Each gate is also coupled to its own side's GP
  (or GN) through Cb of 1 pF, and returns to VBN through Rb (about 5 kohm),
  so it follows GP for about 6 ns. While HLD is high (hold, and all of
  wake-up) a switch holds the gate on VBN.
* M9a/M10a (nfet_01v8, W 4, L 1) are driven by CMC and carry the remaining
  current, about 40 uA at 0.9 V gate voltage, so the common-mode loop trims
  rather than sets the sink current.

The stage has an OUTSEL input. While OUTSEL is low both switch pairs are
closed (A, B, Y, GP and GN joined). Otherwise S1/S2 follow PHI and S3/S4
follow PHINO as planned.

Common-mode feedback (righolt_cmfb)
-----------------------------------

The sense pair's tail is biased from VBN (1 uA per side in the fast range,
a quarter of that in the slow range) instead of a separate VBCM. CMC carries
6 pF in series with about 17 kohm to VSS. The outputs are not tied to CMC
(design review G4). While OUTSEL is low, CMC and the 6 pF (the 17 kohm
bypassed) are held on CMR, the level of four diodes of the trim's own finger
(W 2 L 1), each at 32 uA in the fast range, mirrored from VBN. The branch is
cut while OUTSEL is high. The 32 uA is half of what M9a carries at tt in
normal running (64.4 uA, an operating point of the loop bench) and must be
taken again when the output stage is resized.

First stage (righolt_stage1)
----------------------------

A 5 pF capacitor from Y to VDD damps a common-mode resonance near 2.5 MHz
between Y and the outputs.

Floating gates (righolt_fgate)
------------------------------

Each gate has a second pseudo-resistor chain from its own plate, three units
against one unit to VFG (two units from each plate for the common-mode sense
and reference gates), so the dividers keep their ratio at DC and the loops
keep feedback at DC. The reset switches are pfet_01v8_lvt. The plate switches
are transmission gates of nfet_01v8_lvt and pfet_01v8_lvt.

Bias (righolt_bias)
-------------------

The VBCM output is gone. The VFG replica runs at 120 uA, independent of
FAST. Its ports are IBIAS, FAST, PD, VBN, VFG, VDD and VSS.

Clock generator (righolt_clkgen)
--------------------------------

PHI rises only after the HOLD pin, with its load, has fallen below
mid-supply, plus a delay of about 0.3 ns for the next stage's switch. The
maximum HOLD load is 100 fF.

Its first netlist was typed out from a table of device sizes by a script
that is not kept. The SPICE file is the source and is edited directly.

Two-path common-mode control
----------------------------

The revised plan is followed with these differences, each found in the
waveforms recorded in the design failures.

* The fast path's pair takes 27 uA in both ranges and 190 uA more in the
  fast range. Its halves (50 um2 each) are the FGREF side's drains at A and
  B.
* The low-frequency boost is a second stage on FGCM and FGREF with a mirror
  load. Its output X, with Rx and Cx (a zero near 3 MHz), drives two more
  halves at A and B (W 10 L 5 each). X and Cx are tied to a replica of the
  halves' gate while OUTSEL is low, so the boost starts each release from a
  known point. Its DC gain is not set by a resistor: both resistor versions
  tried made the common mode worse.
* The slow path keeps its 1 uA pair into 6 pF. Four and sixteen times more
  current cost the hold-state margin (46 and 7.5 degrees). Its trim share
  of the sinks is W 2 L 1, and the fixed share is W 75 L 1, near the pfets'
  current at tt.
* The slow path is not closed against VCM at wake (V3). The wake-up tie of
  the first circuit was replaced by the OUTSEL scheme below.

First stage without bleed sources
---------------------------------

Bleed pfets beside M5/M6 raised A by about 30 mV at ss_cold, but made A a
high-impedance node for common-mode current whenever the pairs drew less
than the bleed, and every large step then started a period-two cycle of the
output common mode. They were removed, with the VBP bias, and M7/M8 went back
to W 110. The drawn core has no bleed array.

VFG and the tails
-----------------

The VFG replica now drops 0.28 V across its resistor at tt instead of 0.2 V,
so the split tails stay saturated when the output common mode, and with it
the feedback gates, falls. This costs M1's headroom at ss_cold, where the
stack does not close. The reset-time copy is 21 units of the replica's own
devices. A first version dropped 0.33 V, but its reset copy, drawn as single
wide devices, captured the gates about 45 mV below VFG; once the copy was
mended, 0.33 V cost 4.7 dB of SFDR at tt, and 0.28 V gives the gates the
level they had in practice.

Common-mode sense ratio
-----------------------

The plan's common-mode sense divider has a ratio near 0.2. The fast path's
W 100 gates on FGCM and FGREF brought it down to about 0.10, which multiplied
every gate offset on those nodes by ten at the outputs. The sense capacitors
are now larger and the fixed ones smaller, for a ratio near 0.25; the whole
common-mode loop then crosses near 22 MHz instead of 9 MHz in the fast range,
with 79 degrees or more in track at the five corners (scratch runs of the
loop deck, fast range).

Sink gates in hold
------------------

The sink gates are no longer clamped to VBN in hold. Rb is cut by a switch
instead and the gates float, so Cb does not load GP and each sink helps its
pfet recover from the next stage's charge.

Closed-loop gain
----------------

The feedback dividers' fixed plates are 2.3% larger than the input
dividers', which returns the closed-loop gain that the finite loop gain
loses at tt (the function error at tt went from 23.4 to 7.3 mV on the
extracted core). The loop gain itself is below the planned 46 dB, because
the degeneration halves the pairs' transconductance.

Wake-up with OUTSEL
-------------------

The sequencer has a fourth output, OUTSEL. It rises on the falling CLKQ edge
that follows edge 3 and falls at once whenever FGRST rises (PD, or a rerun
after a change of FAST), through a negative-edge flip-flop reset by PD and a
gate with the FGRST flip-flop. The plates on OUTP and OUTN (feedback and
common-mode sense) follow OUTSEL and the input plates INSEL. The switch
gating of righolt_stage2 and the boost's reset follow OUTSEL as well.

In this circuit the falling CLKQ edge starts a hold phase, so from OUTSEL
until edge 4 the tracking loop and the fast common-mode path are open and
the outputs stay where they drifted while nothing held them. The wake rows
are missed by far (see the design failures).
