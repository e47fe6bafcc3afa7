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

Degenerated first stage, first attempts
---------------------------------------

These attempts were simulated on the schematic outside the sign-off run
(``signoff sim`` on one bench and one corner, and direct ngspice operating
points of the bias and first stage). The next section continues from the
last of them.

* Splitting each pair's tail into two sinks with a res_high_po Rs of about
  1.45 kohm between the sources (gm1 Rs/2 near 1) raised the SFDR at tt from
  53.7 to 60.8 dBc (fast range, commit ad158a3). At ss_cold it stayed at
  25.6 dBc, because the stack still clips. The tracking loop's fu fell from
  about 70 to 31 to 40 MHz at tt.
* An operating point of the bias and first stage at ss_cold (1.7 V, -40 C),
  with the gates driven to the full-scale DDA pattern, showed why. A sat at
  0.435 V (VSG5 1.265 V), and at the peak M1 had 0.175 V across it against a
  VDSAT of 0.23 V.
* The degeneration halves the pairs' transconductance, so the load pair's
  share of the offset doubles. An estimate from the first cut's measured
  terms gives 3 sigma near 25 mV.
* Bleed sources were added (pfet W 144 L 3 from A and B to VDD, 160 uA of each
  side's 250 uA, on a VBN-mirrored diode). With them, M1 at W 48 L 2, tails
  at W 48 L 2 (125 to 128 uA at every corner, where W 24 L 1 gave 94 to 98 uA
  against the L 1 diode), and a VFG replica with a 0.2 V drop, A rose to
  0.464 V at ss_cold. M1 then kept 50 mV above VDSAT at the full-scale
  peak. k was restored from 0.229 to 0.269 by shrinking the fixed divider
  plates, and fu became 41 to 55 MHz at tt.
* The bleeds lower VSG5, which M7/M8 copy, so the output pfets fell to 171 to
  180 uA against the 215 uA VBN sink and the outputs railed. At W 160 M7 gave
  248 to 261 uA. This exceeded the 40 uA CMC trim (F3): the wake-up tie
  settled at 1.21 V instead of 0.9 V, and after INSEL the common mode entered
  a period-two cycle between the rails (SFDR 3.2 dBc at tt, 7.7 dBc at
  ss_cold). The next step is the slow path's authority over the M7 and M9
  spread, planned for the two-path common-mode control, before the bleed
  stage can be judged. The branch's last commit trims M7 to W 145 (about
  236 uA at tt by the operating point) and was not simulated as a whole
  circuit.

Common-mode loop of the degenerated stage
-----------------------------------------

Every figure in this section comes from the schematic at tt, fast range,
from copies of the step, loop and sfdr decks that also save A, B, Y, GP,
GN, CMC, FGCM, FGREF, VFG and the boost node X. The copies are not
committed. Each attempt below changed one thing against the one before it
unless it says otherwise.

1. Fast path as a first cut (a pair on FGCM and FGREF, 87 uA tail, drains
   at A and B). The output common mode cycled between 0.04 and 1.75 V
   from the first track phase after INSEL, and the step bench gave a
   common-mode error of 851 mV at the end of track. Turning the fast path
   off, or removing the bleed sources, did not stop the cycle.
2. Cause of the cycle, found in the waveforms and a DC sweep of the stage:
   the VFG replica put the split tails 0.2 V above VSS, which is their
   VDSAT at tt. When the output common mode falls, the feedback gates fall
   by k times as much, the tails leave saturation, the feedback pair draws
   less, A and B rise and the outputs fall further. With the feedback
   gates 0.35 V low, A rose from 0.68 to 0.86 V (1.46 V with the bleeds).
   The replica drop was raised to 0.33 V, after which the same sweep moves
   A by 2 mV for a 0.1 V drop.
3. With the fast path's tail raised to 218 uA (27 uA in the slow range)
   the cycle stopped, but the common mode settled 330 mV low, because the
   proportional path has a DC gain near one and the slow path, a 1 uA pair
   into 6 pF, takes microseconds.
4. A four times faster slow path settled the step in 22 ns and left the
   common mode 100 mV low, but its hold-state margin estimate fell from 74
   to 46 degrees. Sixteen times faster gave 7.5 degrees in hold. The slow
   path therefore stays at 1 uA.
5. A boost stage (a pair on the same gates, a mirror load, Rx and Cx at its
   output X, and two 50 um2 halves at A and B on X) settled the step in 40
   to 50 ns and held the common mode within about 55 mV. Its output has no
   defined DC point, and in a later run X sat at 1.3 V, the halves carried
   150 uA each and the supply rose to 2.05 mA. A resistor from X to a
   replica level (gain near 10 and near 50) made the common mode worse and,
   with the next change, cycled again.
6. VFG was not settled when FGRST fell: the gates kept 1.07 to 1.09 V
   against a final VFG of 1.144 V, with the copy at seven and at 21 times
   the replica's current. The copy is now 21 times, and the remaining
   55 mV error is open.
7. Resetting X to a replica level while INSEL is low, with the sinks
   resized so that the fixed share carries the pfets' current, brought the
   period-two cycle back (0.22 to 0.85 V at successive samples). The same
   circuit without the bleed sources M11 and M12, with M7 and M8 back at
   W 110, does not cycle: settling 34.6 ns, hold recovery 13.6 ns, and the
   common mode at the held samples after READY between 0.82 and 0.92 V.
   The bleeds make A a high-impedance node for common-mode current
   whenever the pair draws less than the bleed, which is what each
   large-signal event did. They were removed, and the stage drawn without
   them.

Open after these attempts: the output common mode drifts 60 to 80 mV below
VCM within a microsecond of READY at tt, the sensed error on FGCM and FGREF
is a fifth of the real one (a gate offset of a few mV, read through kcm
near 0.2), and at ss_cold the output common mode still collapses in the
sfdr bench (26.8 dBc, the common mode between 0.08 and 1.16 V at the
samples, A as low as 0.36 V), which is the headroom of V2 with the higher
VFG.

Hold recovery
-------------

With the sink gates clamped to VBN in hold, Cb (about 1 pF) loads GP, and
the step bench recovered to 1 mV in 28 ns at tt. Removing the clamp made it
43 ns, because Rb then restores the gates with a 6 ns tail during hold. Rb
is now cut by a switch in hold and the gates float, so Cb no longer loads
GP and each sink helps its pfet. Recovery fell to 12.7 to 15 ns at tt
(about 2.5 ns time constant from a 0.33 to 0.44 V dip).

Common mode after READY
-----------------------

Every figure in this section comes from the schematic, from a copy of the
wake deck that also saves A, B, Y, GP, CMC, CZ, the slow path's mirror
node, X, FGCM, FGREF, VFG and the gates (not committed), at tt in the fast
range unless a corner is named. The attempts continue the numbering of the
common-mode loop above.

8. Waveforms of the circuit as landed: FGCM sat 3.3 mV above FGREF when
   INSEL rose, with both plates still on VCM, and after READY the common
   mode fell from 0.963 to 0.842 V and then crept back towards 0.865 V
   while FGCM - FGREF went to zero. The gate offset is read through the
   sense divider, whose ratio was near 0.10 instead of the planned 0.2:
   the fast path's W 100 gates add about 0.6 pF to FGCM and FGREF. The
   sense capacitors went from 5.5 to 8 um square and the fixed ones from
   14.8 to 9.5 um square, which gives about 0.25. The common mode at the
   held samples after READY went from 0.842 to 0.963 V (-58 to +63 mV) to
   0.881 to 0.917 V (-19 to +17 mV). The whole common-mode loop's crossover
   rose from 9.2 to 22 MHz at tt, with 79 to 95 degrees in track at the
   five corners (fast range), and the hold estimate stayed at its no-overshoot value. At
   ss_hot the common mode still fell to 0.82 V (-80 mV) after READY.
9. VFG during reset: a DC operating point of the bias block gave
   1.095 V with FGRST high against 1.139 V in running at tt. The reset copy
   was drawn as single W 126 devices, which fall in another bin of the
   kit's models and gave 9% less current per um than the W 6 replica. The
   copy is now 21 units of the replica's own devices (m=21), and its series
   switch went from W 12 to W 36. VFG during reset is now 1.6 mV below its
   running value at tt, 2.9 mV at ss_cold and 1.1 mV at ff_hot. With the
   gates at their intended level the SFDR at tt fell to 55.4 dBc (HD3,
   ``signoff sim``, extracted core) and the step settled in 40.5 ns,
   because M1 lost the 45 mV of headroom that the low capture had given
   it. The replica's drop was therefore cut from 0.33 to 0.28 V (resistor
   L 23.6 to 20 um), the level the gates had in practice. Figures at tt
   from ``signoff sim`` with the extracted core:

   =====================================  =====  ======  =======  ========
   Circuit                                SFDR   Settle  cm_end   Wake cm
   =====================================  =====  ======  =======  ========
   as landed (bd3fef4, CI run)            60.1   21.7    99       112
   sense ratio 0.25 only                  59.5   38.5    55
   ratio 0.25, reset copy fixed, 0.33 V   55.4   40.5    41       38
   ratio 0.25, reset copy fixed, 0.28 V   60.6   37.9    63       56
   the same, fast tail 77 uA              60.9   36.1    80       230
   =====================================  =====  ======  =======  ========

   SFDR in dBc, settling in ns, cm_end_mv from the step bench and
   cm_error_mv from the wake bench in mV. The fourth line was kept. Its
   settling is longer than the landed circuit's because the common mode at
   the step still sits 50 to 60 mV low and recovers during the track phase
   (an overshoot of 3 mV at 15 ns decaying over 30 ns, against 1.2 mV
   before); at ff_hot and ff_cold it settled in 35.0 and 30.8 ns (landed:
   28.0 and 24.3). At ss_hot the common mode still fell to 0.81 V after
   READY. Raising the fixed sinks from W 75 to W 90 moved the wake-up tie
   from 1.13 to 0.92 V at tt, but the common mode then fell to 0.73 V after
   READY (0.58 V at ss_hot), so the sinks were left at W 75.
10. The slow path closed against VCM during wake-up (design review V3): the
    outputs tied to each other instead of to CMC, and a copy of the slow
    pair comparing them with VCM into the same mirror. It failed at every
    corner tried (tt, ss_hot, ss_cold, ff_hot). After power-down CMC starts
    near 0.2 V, and a 1 uA pair into 6 pF moves it by about 0.17 V per
    microsecond, so CMC reached only 0.25 to 0.34 V by INSEL, the outputs
    sat at 1.5 to 1.8 V and the common mode after READY stayed 90 to 600 mV
    high. A pair fast enough to move CMC within the 300 ns of the wake-up
    would give the wake-up loop a crossover near 30 MHz above an output
    pole near 1.3 MHz. It was dropped and the tie to CMC kept; V3 stays
    open.

Headroom at ss_cold
-------------------

These attempts aim at the SFDR and function rows at ss_cold, where the
first-stage stack does not close (design review V2). The first two are the
degenerated split tails and the bleed sources above.

3. Low-Vt loads: M5/M6 and M7/M8 as pfet_01v8_lvt (M7/M8 at W 94 for the
   same current at tt), and every switch at A and B a low-Vt transmission
   gate. A DC operating point gave VSG5 0.83 V at ss_cold against 1.29 V,
   so A rose from 0.41 to 0.87 V. SFDR on the schematic (scratch sfdr
   deck): 32.2 dBc at ss_cold against 26.8, and 59.5 dBc at tt. At ss_cold
   the outputs' common mode still sat 50 to 130 mV low at the samples and
   the split tails' sources fell to 0.15 V, so the tails left saturation
   where the loads had left it before. With the larger sense ratio of
   attempt 8 above, the hold-state common-mode estimate at tt fell to
   44.6 degrees (from its no-overshoot value), below the 55-degree row. The
   change was not kept: it needs the drawn loads redrawn in another device,
   a higher VFG drop for the tails, and the hold-state margin recovered.
   SFDR at ss_cold stays missed at 26.6 dBc (extracted, sign-off run).

Switches at ss_cold
-------------------

At ss, 1.7 V and -40 C the thresholds of nfet_01v8 and pfet_01v8 add to
more than the supply, so every switch that carries a signal or VFG was swept
by the switch bench (``signoff sim signoff/righolt.toml switch --schematic``
at each corner). Ron is taken from a 1 mV difference at each DC level, and
the plate's capacitance from an AC current at 1 MHz with the output plate's
divider load (0.42 pF) and both switches on the plate.

==================  ==============================  ==============================
Switch              Before                          After
==================  ==============================  ==============================
plate, Ron C        0.480 ns (1049 ohm at 0.93 V)   0.089 ns (143 ohm at 0.91 V)
reset, worst Ron    359 kohm at 0.70 V              2.24 kohm at 0.92 V
next stage, Ron     41.7 kohm at 0.95 V             1049 ohm at 0.93 V
==================  ==============================  ==============================

Figures at ss_cold. Before, the plate switch was a low-Vt W 8/16 gate, the
reset switch a low-Vt pfet W 1 L 0.35, and the bench's next stage a
regular-Vt W 8/16 gate. The plate switch's Ron C was 0.218 ns at tt,
0.324 at ss_hot, 0.143 at ff_cold and 0.164 at ff_hot, and is now 0.040,
0.061, 0.026 and 0.030 ns. The plate switch is now a low-Vt W 40/128 gate,
the reset switch a low-Vt W 4/8 gate and the next stage a low-Vt W 8/16
gate. HOLD's load stays at 46 to 47 fF.

In the wake bench at ss_cold (a scratch copy that saves VFG, the six gates
and FGRST) the gates sat 11.3 to 18.3 mV below VFG 1 ns before FGRST fell
at edge 3, and now sit 0.37 to 0.90 mV below it. The remainder is the
pseudo-resistors' current from the gates to the plates on VCM through the
switch. VFG itself was then 12.7 mV below its running value (24.9 mV
before), because the bias's reset copy holds it at another level.

The wider plate switch costs capacitance at the pins. A closed switch with
its plate load shows 0.65 to 1.04 pF from the pin at tt over 0.5 to 1.3 V,
against 0.47 to 0.51 pF before. In the loop bench at tt in the fast range
(schematic, with the low-Vt next stage as well) the tracking loop's phase
margin with the next stage's switch closed fell from 74.4 to 71.3 degrees.
At ff_hot in the slow range the smallest margins stayed at 64.9 degrees
(65.1 before) for the tracking loop and 60.2 degrees (60.1) for the
common-mode loop.

1. Each of the plate switch's two device gates was given its own inverter
   at L 0.15 (W 4/2 and W 2/1), so that INSEL and INSELB do not carry the
   switches' 0.4 pF of gate. The power-down current at ff_hot (pd bench,
   schematic) rose from 0.198 to 1.023 uA, because sixteen short inverters
   leak at 85 C. At L 0.5 (W 2/2 and W 1/1) it is 0.199 uA, so the longer
   inverters were kept.

Bias across corners
-------------------

The first stage was resized at ss_cold against the stack rule, with a DC
bench of the stage, the bias block and the common-mode path's devices at A
and B, gates at the full-scale pattern (``signoff sim signoff/righolt.toml
stack --corner C --at fast=F``, and scratch operating points of the same
circuit before the bench existed). Figures are margins of VDS over VDSAT,
schematic unless marked.

1. Pairs of W 12 L 1 fingers (8 per device), tails of W 12 L 2 fingers
   (16 per device), M5/M6 of W 15 L 0.5 fingers (32 per device), Rs 2.6
   kohm, and a VFG replica of one pair finger over a resistor of l 11.6 um.
   At ss_cold the smallest margin was 116 mV (M1 at the peak) where the
   drawn circuit had the lower tail at 0.13 V in triode, but the lower tail
   kept only 2.4 mV at ff_hot, 23 mV at ff_cold and 25 mV at tt, because
   the replica's resistor drop does not grow with the tails' VDSAT at the hot
   and fast corners (0.12 V at ff_hot against 0.08 V at ss_cold).
2. Replica resistor l 15.5 um: 38.6 mV at ff_hot. At l 18 um (kept) the
   stage meets 50 mV everywhere: 88.7 mV at ss_cold (M1), 102.9 at tt, 118.6
   at ss_hot, 87.5 at ff_cold and 72.0 at ff_hot (lower tail) in the fast
   range, 143 to 280 mV in the slow one. VSG5 is 1.169 V at ss_cold.
3. The tails carried 100 uA instead of 125 uA. The fast-range share of the
   reference was a single W 12 pfet beside a W 4 diode, and the kit's model
   gives the wider device 13% less current per um; it is now three W 4
   fingers.
4. Sinks in W 12 L 2 fingers ratioed to M5 (M7 three quarters of M5, 24 of
   its 32 fingers) with a trim share of 3 fingers left CMC at 0.29 V at
   ss_cold, the trim cut off and the slow path's crossover unmeasurable in
   the loop bench, because M7's VSD is 0.3 V below M5's and the tails' VDS
   0.4 V below their reference's. With 5 trim fingers, 23 fixed and 2 more
   in the fast range, CMC sits within 0 to 62 mV of VBN at every corner and
   range (loop bench operating point).
5. The boost's reference (X0) pfets of W 2 L 2 could not carry 8 uA, so X0
   sat at 0.27 V and the boost integrated from far below its level after
   every release. They are W 8 fingers at 1 uA per um.
6. VBN now drives about 20 pF of sink gates from a 40 uA diode, and in the
   step bench at ss_cold and tt the tails had not reached their current when
   FGRST fell on edge 3. The sources then fell by 0.4 V and pulled every
   released gate 90 to 160 mV below VFG. A copy four times the reference
   joins VBN while FGRST is high; the gates are now released within 6 to
   9 mV of VFG at ss_cold, the rest being VFG itself, which is still
   settling.
7. The tracking loop's margin in the slow range fell to 50.5 degrees at
   ff_hot with the next stage's switch closed, because GP carries 1.5 pF of
   M7 and gm7 is a quarter there. Miller capacitors of 0.55 pF instead of
   0.43 pF and Rc of 1.2 kohm gave 56.8 degrees; a second Miller pair
   switched in for the slow range gave 72.4 degrees and was later replaced
   by the slow-range degeneration below.
8. Full-scale levels in the slow range (fullscale bench, 4 mismatch samples
   at tt) were 2.6 to 55.6 mV, against 6.5 to 15.9 mV for the drawn circuit.
   With a quarter of the tail and a lower gm, 2.6 kohm lets each pair
   switch fully at full scale (ΔI near 44 uA against a 32 uA tail), and the
   loop gain at the peak collapsed. A second pair of Rs segments, shorted by
   a switch in the fast range, gives 11.8 kohm in the slow range: 10.4 to
   22.0 mV; 7.8 kohm: 10.6 to 18.8 mV (kept); 5.2 kohm: 9.5 to 25.1 mV
   with the gain trim below. The slow range's loop gain fell from 41 to 37
   dB and its fu from 13 to 9 MHz, and its margin is 64.8 degrees and more
   without the second Miller pair.
9. The function bench showed a gain error of +1.75% in the fast range and
   +1.1% in the slow one at tt (13.3 and 9.1 mV at 0.8 V), since the
   feedback dividers' fixed plates still carried the 21 fF that the drawn
   circuit's lower loop gain needed. With 10 fF the function error is 3.5
   and 1.6 mV at tt and 6.5 and 1.7 mV at ss_cold. It moves the full-scale
   figures by the same gain: 9.0 to 24.8 mV, the worst sample being the
   one whose offset is near -17 mV.

10. The reset copies of VFG and VBN reach their nodes through pfet switches.
    At ss_cold a regular W 36 L 0.15 pfet dropped 0.19 V, so the VFG copy's
    pfet ran at 0.18 V less VSD than the replica and VFG sat 3.4 mV low
    during reset (DC operating point of the bias block). Low-Vt switches of
    L 0.35 bring it to 1.3 mV at ss_cold, 1.1 mV at tt and 0.9 mV at ff_hot.
11. In the wake bench at ss_cold VBN and VFG were still 8 mV short of their
    final values on edge 3, and the wake row gave 1198.7 ns with 6 bad
    samples. VPB, the gate of every pfet mirror, drives about 1.5 pF and must
    fall 1.3 V from its power-down level on 10 uA, which took 80 ns before
    VBN started to rise. A turn and a diode four times as large join VPB
    while FGRST is high. A first version switched the diode copy with a
    low-Vt pfet, whose leakage at ff_hot moved the running VFG by 24 mV; an
    nfet switch does not. With the copy, VFG is 1.0 mV above its final value
    on edge 3 and the gates are released on it, and the wake bench at
    ss_cold gives 598.7 ns, no bad sample, 67 mV of common-mode error on
    edge 4 and 63 mV after READY (schematic).

12. Settling on the extracted core was 54.0 ns at ss_cold and 47.2 ns at
    ff_hot with 0.55 pF Miller capacitors (a sign-off run stopped before
    attempt 11). With 0.47 pF and attempt 11 it is 40.6 ns at ss_cold and
    44.2 ns at ff_hot, and 48.4 ns at ss_hot, where it is still missed (CI
    run of 9793cc8); the lowest tracking-loop margin fell to 61.7 degrees.
13. The copy diode of attempt 11 had its drain floating outside the reset.
    In the loop bench at ff_cold in the fast range, on the extracted core,
    the operating point then needed gmin stepping and the loop gain came out
    above 100 dB at every frequency, so neither margin was measured. A small
    pfet holds that drain on VDD while FGRST is low, and both margins are
    measured again (66.3 and 62.5 degrees there).

After these attempts the offset is the open term. Eight mismatch samples at
tt (offset bench, schematic) give a sigma of 21.3 mV in the fast range and
16.7 mV in the slow one, against 9.14 and 5.70 mV for the drawn circuit.
The load's weight is about gm5/(2Gk) (design review G2): M5 now runs at
(gm/I)5 near 15 at tt, against 10.6, with half the area (240 against
504 um2), and it carries the fast path's and the boost's current beside
the pairs', which raises gm5 by about a third and adds the halves' own
mismatch. The full-scale row is missed through that sample's offset. The
remedies belong to the offset work: a fast path that steers a share of the
tails, M5 at a lower (gm/I) and a larger area.

Run time of the slow-range benches
----------------------------------

The offset, function, supply and full-scale decks stepped at most 0.2 ns
in both ranges, so a 5.5 us slow-range offset run took about ten minutes
and the 30 slow-range offset runs alone took more than two CPU hours in
the sign-off run. The largest step is now a 500th of the clock: 0.2 ns in
the fast range as before, 1 ns in the slow one. At tt in the slow range
(``signoff sim``) five mismatch samples of the offset agreed with the old
step within 3 uV, the function error was 3.713 against 3.698 mV, and the
supply 0.4953 against 0.495 mA. The function run took 3.2 minutes instead
of 11.5.

Offset
------

The offset row (3 sigma at most 18 mV, 30 fixed-seed samples at tt) was
missed at 27.1 mV in the fast range (sigma 9.0 mV, CI run of af4ec8a).
An estimate of every term at the gates, from Pelgrom coefficients near
5 mV um for both device types and the operating points of the bias and
first stage at tt (not a simulation), gives sigma near 1 mV for the Vth of
the two pairs (W 48 L 2), 1 mV for the split tail sinks (their current
difference reaches the drains at half its size through Rs), 0.95 mV for the
load pair M5/M6 (W 360 L 1.4) and near 0.5 mV for the fast path's halves,
about 1.8 mV in all, or 6.7 mV at the outputs through k near 0.27. The
rest of the measured 8.4 to 9 mV is left to the pedestal of the stage-2
switches and to terms not estimated. No single term dominates, so the row
needs larger devices throughout or a larger k, both of which change the
drawn core and the linearity.

1. Fast path's tail cut from 217 to 77 uA in the fast range (with the sense
   ratio 0.25 and the reset copy fixed at 0.33 V): sigma 8.42 mV, 3 sigma
   about the mean -29.5 to +21.0 mV (``signoff sim``, 30 samples, fast
   range). The wake bench's common-mode error rose to 230 mV, so the cut
   was not kept.

2. The stage-2 track and hold switches halved (W 4 to W 2 and W 2 to W 1),
   which halves their channel charge and so the pedestal's share: sigma
   9.16 mV, 3 sigma about the mean -29.2 to +25.7 mV, against sigma
   9.14 mV for the same circuit without the change (same run conditions,
   on the circuit with the sense ratio 0.25 and the reset copy at 0.28 V).
   The pedestal of these switches is not a large term, and the change was
   not kept.

Two attempts were made in this circuit; with the term estimate above they
show that the remaining terms sit in the drawn first stage. The row stays
open.

Wake-up with OUTSEL
-------------------

The wake-up tie of the outputs to CMC was replaced by the scheme of design
review G4: no tie, CMC and Ccmc held on the level of a diode of the trim's
own finger while OUTSEL is low, the plates on the outputs returned on
OUTSEL and the input plates on INSEL. Every figure here comes from the
schematic in the fast range (``signoff sim ... --schematic``), from copies
of the wake and wake_restart decks that also save CMC, CMR, CZ, GP, A, Y,
X, FGCM, FGREF, VFG, PHI, OUTSEL, INSEL and FGRST (not committed). The
circuit before the change gave, at tt, wake_ns 598.6, ready_bad_samples 1
and a common-mode error of 31.5 mV after READY, with the outputs at
1.132 V on edge 4.

1. One diode of W 2 L 1 at 32 uA held CMC. After release the bias needs
   about 100 ns to come up, and 32 uA charges Ccmc (6 pF) too slowly: CMC
   was 0.41 V when OUTSEL rose at tt, against about 0.88 V for that diode.
   The wake bench gave wake_ns 2498.6, 20 bad samples and 436 mV after
   READY. Four diodes in parallel, each at 32 uA, now hold it, and CMC
   reaches 0.87 V by OUTSEL at tt.
2. With four diodes (the committed circuit) both rows are missed at every
   corner run. At tt the outputs sit at 1.72 V on edge 3 and 1.645 V on
   edge 4, and both decks give a common-mode error near 0.74 V on edge 4.
   OUTSEL rises on the falling CLKQ edge, which starts a hold phase. From
   then until edge 4 GP floats on its tracked value, A and B sit on Y, and
   neither the tracking loop nor the fast common-mode path reaches the
   outputs. After edge 4 the boost cannot pull the common mode down, because
   X already sits near 0.38 V with its halves off, so only the slow path
   acts, and CMC creeps from 0.88 V towards its running level of 1.12 to
   1.15 V at about 0.09 V per microsecond. At ss_cold CMC reached only
   0.65 V by edge 4 after the first power-up.
3. The diode current doubled to 64 uA (all that M9a carries at tt in normal
   running) held CMC at 1.04 V and left the outputs at 1.60 V on edge 4.
   At tt: wake_ns 1998.6, 15 bad samples, 250 mV after READY. The level
   stays 80 mV below the running CMC of the loop bench's operating point,
   because the output stage's currents are not ratioed with VBN.
4. The same with righolt_stage2 gated by INSEL, so both switch pairs stay
   closed until edge 4 and the fast path acts through the load diodes after
   OUTSEL: the outputs fell to 1.25 V by edge 4 at tt, and the run gave
   wake_ns 1998.6, 15 bad samples and 233 mV after READY.

Figures of the committed circuit (attempt 2), first power-up and the
second release after 40 clocks of power-down:

=======  =====================  =====================  =====================
Corner   wake_ns                ready_bad_samples      cm_edge4 / cm_error
=======  =====================  =====================  =====================
tt       2698.6 / 2598.6        22 / 21                742 / 359, 731 / 340
ss_cold  2798.7 / 2598.7        22 / 20                719 / 219, 689 / 164
ss_hot   2898.7 / 2898.7        23 / 23                660 / 293, 657 / 273
ff_cold  698.5 / 798.5          1 / 2                  816 / 269, 793 / 261
ff_hot   798.5 / 798.5          3 / 3                  828 / 513, 828 / 513
=======  =====================  =====================  =====================

Each cell gives the wake deck first and the wake_restart deck second, the
common-mode errors in mV. At ff the held differential settles in time, but
the common mode is still 0.26 to 0.51 V off after READY. The function bench
at tt (fast range) went from 6.2 to 25.2 mV against 20 mV, because it
releases only two clocks before its first level.

The scheme needs a phase with the tracking loop closed between OUTSEL and
edge 4, which this clock generator does not give on the falling CLKQ edge,
and a CMC level that balances the output stage, which needs the sinks'
shares ratioed with M7/M8. The attempts below were made on the ratioed
output stage of the next section, with the same scratch decks and also the
device currents of M5, M7, the sinks and both halves saved.

5. righolt_stage2 tracks without a break from OUTSEL until INSEL (S1/S2
   closed, S3/S4 open), and CMC is held on VBN while OUTSEL is low, which is
   the level of a trim finger at its nominal current once the sinks are
   whole sink fingers. At tt: wake_ns 598.6, 1 bad sample, 367 mV on
   edge 4 and 159 mV after READY; ss_cold 698.7, 1, 743 and 88 mV; ss_hot
   598.7, 0, 446 and 132 mV. The waveforms showed why. During reset the
   outputs keep the level that power-down left them at (1.76 V at tt), since
   the balanced output stage has no restoring current, and after OUTSEL the
   fast path and the boost are both at their limits (the FGREF halves at
   15 uA of their 64, the boost halves off) while M7 and the sinks stay
   within 5 uA of each other, so the common mode stays near 1.27 V for a
   whole clock and comes down only over the next microsecond.
6. The outputs tied to CMC while OUTSEL is low, as in the first circuit,
   with the rest of attempt 5 kept. The outputs then start from the trim
   diode's level (0.71 V at ss_cold, 0.64 V at tt) rather than from a rail.
   tt: wake_ns 498.6, 0 bad samples, 122 mV on edge 4, 45 mV after READY;
   ss_cold 1098.7, 5, 175 and 168 mV; ss_hot 598.7, 0, 119 and 74 mV;
   ff_cold 598.5, 0, 98 and 33 mV; ff_hot 498.5, 0, 93 and 16 mV. This is
   the circuit kept. It departs from the plan (design review G4), which
   rules out the tie.
7. X0, the boost's starting level, is fed with the full 32 uA of a half
   instead of 8 uA, because at ss_cold X had only reached 0.52 V of its
   0.9 V when OUTSEL rose. tt: 96 mV on edge 4 and 58 mV after READY;
   ss_cold 142 and 144 mV, wake_ns unchanged. Kept.

8. The trim share drawn as five fingers of W 1.5 L 2 instead of W 12 L 2,
   so that the tie level sits near VCM rather than near VBN. CMC then sat at
   0.69 to 0.87 V in the loop bench, but the wake bench gave 120 and 59 mV
   of common-mode error at tt and 1098.7 ns, 4 bad samples, 167 and 162 mV
   at ss_cold, no better than attempt 7; not kept.

After attempt 7 the common mode at ss_cold still sits 40 to 140 mV low for
microseconds after READY. In every hold phase the next stage's 2 pF, which
still carries the common mode of the earlier samples, pulls the outputs,
and in hold only the slow path acts on them. The residual between holds is
the imbalance of M7 against the sinks after the outputs move from the tie
level to VCM (M7's VSD falls by 0.2 V at L 0.5) divided by the fast path's
transconductance, which the boost removes only with its 0.35 us lag. Most
of the slow-corner error was later traced to the bias, which was still
settling when the gates were released (Bias across corners, attempt 11).

FAST changed while running
--------------------------

The range bench lowers FAST after ten clocks and raises it again ten clocks
later, with a DC input of 0.5 V and the clock at 10 MHz in both ranges.
Figures here come from a copy of the range deck that also saves A, B, Y,
GP, GN, CMC, X, VBN, VFG, the four gates, FGRST, OUTSEL and INSEL (not
committed), run with ``signoff sim`` on the extracted core.

The outputs reach the rails after each change. When FAST falls, half of
the fast path's tail and two of the 25 sink fingers switch off at once,
while VBN needs about 300 ns to move from 0.644 to 0.578 V at tt. M5 loses
the fast path's share at once, M7 follows it, and the sinks on the slower
VBN pull the outputs down to 0.07 V within the first clock; the boost is
already at its limit (X at 1.02 V) and cannot make up the difference.
When FAST rises the same shares switch on and the outputs rise to 1.41 V
at tt and 1.64 V at the peak. READY falls on the FAST edge itself, and the
sequencer's rerun ties the outputs to CMC again two clocks later, so none
of these samples is marked valid.

The missed samples come later. After the rerun in the slow range the held
output approaches its level by a factor of about 0.15 per clock at tt and
0.1 at ff_hot, because a 50 ns track phase is short for the slow range's
crossover of about 6 MHz. The first sample marked valid lay 1.7 mV (tt)
and 1.2 mV (ff_hot) from the level of that range and the next one within
0.3 mV.

1. READY after a range change waits for bit 5 of the sequencer's count
   instead of bit 3, two clocks more; a release from power-down keeps four
   clocks, so the wake rows do not move. range_bad_samples went from 1 to
   0 at tt, ss_hot and ff_hot and stayed 0 at ss_cold, with 5 samples
   marked valid in each run instead of 9 to 12.

Common mode into the held differential
--------------------------------------

The loop bench's copy with every loop closed, a DC input of 0.5 V and 1 uA
of AC current into each output prints the common-mode to differential gain
at 10 kHz. It is 0.013 to 0.033 V/V against the plan's 0.01. Every figure
below comes from the loop bench on the schematic in the fast range
(``signoff sim signoff/righolt.toml loop --schematic --at fast=1``), and
the breakdown from a scratch copy of that copy alone with the AC values of
the inner nodes printed (not committed). Before the attempts the gain was
0.01316 at tt and 0.01477 at ss_cold, with T0 of 41.1 and 41.3 dB and the
smallest tracking-loop margin 65.9 degrees at tt.

1. The fast range's Rs cut from 2.6 to 1.6 kohm (outer segments l 2.25,
   middle ones l 10.7, so the slow range keeps about 7 kohm). T0 rose to
   42.7 dB and the gain to 0.01581, and the margin fell to 60.2 degrees.
   Not kept.
2. Pairs of W 24 L 2 fingers (same W/L, longer channel). The larger gates
   lower the dividers' k, so T0 fell to 35.3 dB and the gain rose to
   0.0292. Not kept.
3. M5/M6 of 64 W 15 L 1 fingers and M7/M8 of 48, as design review G3
   proposes. T0 rose to 47.2 dB at tt and 46.7 dB at ss_cold, but the gain
   fell only to 0.01095 at tt and rose to 0.01902 at ss_cold, the tracking
   margin fell to 51.0 degrees and the common-mode margin to 44.8 degrees
   at tt, and the stack bench's margin at ss_cold fell from 88.7 to 63.5 mV
   (M1). Not kept.
4. Half of each input gate's fixed plate returned to each output plate, so
   both pairs' gates move with the output common mode and the tails' and
   pairs' different output conductances at 0.5 V cancel between the pairs.
   The gain stayed at 0.013165 at tt, and the step bench at ss_hot went from
   39.9 to 41.3 ns. Not kept.

The breakdown at tt shows why the pairs are not the cause. With 435 uV of
output common mode the differential output is 5.72 uV and A minus B is
8.68 uV. Attempt 4 moved the gates' differential error from 1.48 to
1.19 uV, but A minus B and the output stayed within 0.1%. The differential
output is therefore set at the output stage itself, where M7/M8 and the
sinks sit at 0.65 and 1.15 V and turn a common-mode move into a
differential current, and the loop only divides that current by its gain.
The longer M7 of attempt 3 lowered the gain at tt but not at ss_cold, and
it costs the margins that the settling row needs. The row stays open in
the list.

Settling at ss_hot
------------------

The step bench misses 45 ns only at ss_hot: 48.4 ns on the extracted core
(CI run of 9793cc8) and 39.9 ns on the schematic. The inner nodes of the
step bench at ss_hot on the extracted core (a scratch copy of the deck that
also saves the sink gates G9P and G10N, not committed) show why. From 25 ns
after the step the held error is a tail of 2.8 mV that decays with a time
constant of 35 to 40 ns, while GP minus GN drifts from -14.5 to -7 mV and
A minus B from -13.3 to -7 mV with the same time constant. That is a
doublet: in the slew the sink gates follow GP through Cb, and they return to
VBN through Rb, whose load is Cb and M9's gate (about 3.2 pF together, not
Cb alone as the stage's comment of "about 6 ns" assumed). While they return,
the sinks' current differs from the pfets', GP and GN carry the difference
and the loop holds the error that GP needs. At ss_cold the tail has the
opposite sign and comes with the output common mode, which settles with the
same gates and is turned into a differential by the output stage (see
Common mode into the held differential).

Each attempt below changed stage 2 in a scratch copy; figures are the step
bench's settle_ns on the extracted core (``signoff sim signoff/righolt.toml
step --corner C``), base 48.4 ns at ss_hot and 40.6 ns at ss_cold.

1. Rb of w 1.41 l 3 (about 1 kohm) and its switch W 4: 52.8 ns at ss_hot,
   with an overshoot of 25 mV that decays in about 10 ns. Not kept.
2. Rb of w 0.35 l 2 (about 2.6 kohm): 70.1 ns at ss_hot. Not kept.
3. Rb of l 5 (about 5.6 kohm): 29.1 ns at ss_hot, 61.5 ns at ss_cold. Not
   kept.
4. Rb of l 6 (about 6.6 kohm): 13.6 ns at tt, 23.6 at ss_hot, 10.2 at
   ff_cold and 20.6 at ff_hot, but 75.0 ns at ss_cold with the common mode
   75 mV off at the end of track. Not kept.
5. Rb of l 8: 44.8 ns at ss_hot. Rb of l 20: 97.6 ns at ss_hot, the common
   mode 168 mV off at the end of track. Not kept.
6. Cb of 16 by 16 um with Rb of l 4: 38.4 ns at ss_hot, 51.5 ns at ss_cold.
   Not kept.

7. Cb removed, Rb kept: 17.2 ns at tt, 22.8 at ss_hot, but 57.6 at
   ss_cold. The sink gates are still kicked, now through M9's gate-drain
   capacitance: at ss_cold G9P minus G10N is 14 mV at 10 ns and returns
   through Rb with about 25 ns, and the held error follows it. The sfdr
   bench at ss_cold gave 56.7 dBc. Not kept.
8. Rb of 0.3 Mohm (w 0.35 l 300, a time constant near 1 us) with an nfet
   on INSELB that ties each gate to VBN until INSEL rises: 17.9 ns at tt,
   25.3 at ss_cold, 26.0 at ss_hot, 14.6 at ff_cold and 27.3 at ff_hot,
   and the doublet is gone from the track phase (GP minus GN within
   0.35 mV of its end value from 25 ns at ss_hot). A sign-off run of the
   copy (``signoff run``, stopped after the sfdr, step and wake benches)
   gave SFDR 62.5 dBc at tt, 54.2 at ss_cold, 61.2 at ss_hot, 62.4 at
   ff_cold and 63.7 at ff_hot, and the wake row 1098.7 to 1798.4 ns at
   every corner with 3 to 12 samples marked valid too early. The held
   error after the wake-up's first step sat 1.1 to 1.6 mV off and returned
   over about 2.5 us: the gates now hold the static shift of GP, which
   must move whenever the output level moves, because M7's and the sinks'
   output conductances change with their VDS, and a 1 us return is a slow
   doublet that the step bench's 150 ns track phase does not show. With
   Cb of 31, 16 and 11 um the step bench gave 27.0, 24.9 and 23.9 ns at
   ss_hot and the sfdr bench 55.5, 53.3 and 52.6 dBc at ss_cold; with Rb
   of 0.1 Mohm 24.3 ns at ss_hot and 31.8 at ss_cold. Not kept.
9. The sinks' gates on VBN itself, without Cb, Rb or switch: both
   sinks' kicks then meet on one node of about 20 pF, where the
   differential parts cancel. 17.8 ns at tt, 23.2 at ss_cold and 26.5 at
   ss_hot, hold recovery 18.2 to 22.2 ns, SFDR 58.2 dBc at ss_cold (against
   56.8), the wake bench 598.6 ns at tt and 1198.7 ns at ss_cold. But the
   loop bench's common-mode margin fell to 55.3 degrees at tt in the fast
   range, 51.9 at ss_cold and 50.1 at ff_cold in the slow range, and at
   ff_cold in the fast range its operating point failed (gmin stepping).
   The phase of the common-mode loop at its crossover went from -111.6 to
   -124.7 degrees at tt, and the crossover from 21.3 to 25.0 MHz: the sinks'
   coupling through Cb gives that loop its phase lead. Not kept.
10. Attempt 9 with 0.7 pF from GP and GN to VSS, the load that Cb and M9's
    gate put on GP: 21.3 ns at ss_cold and 26.5 at ss_hot, but the
    common-mode margin fell further (50.1 degrees at tt, 49.4 at ss_cold
    and 47.9 at ff_cold in the slow range). Not kept.
11. One gate node for both sinks, coupled to GP and to GN by a Cb each, so
    that only the common mode reaches the sinks: 26.8 ns at tt, 14.1 at
    ss_cold and 26.2 at ss_hot, but the common mode was 113 mV off at the
    end of track at ss_cold and 85 mV at ss_hot, and the tracking margin
    58.6 degrees at tt. Not kept.
12. Only 6 of the 23 fixed fingers coupled, the other 17 on VBN: with Cb of
    22 um 46.9 ns at ss_cold and 56.7 at ss_hot; with Cb of 11 um 31.8 and
    38.3 ns, but common-mode margins of 50.9 (ff_cold, fast), 52.7
    (ff_cold, slow), 54.9 (ss_cold, slow) and 58.0 degrees (tt, fast). Not
    kept.

Attempts 1 to 6 ran the step bench; attempts 7 to 12 ran it in copies of the
step deck that also save A, B, Y, GP, GN, the sink gates and CMC, and the
loop, sfdr and wake benches at the corners named, all through ``signoff sim``
on the extracted core with stage 2 changed in a scratch copy. The
figures show one trade. The sinks' coupling through Cb gives the
common-mode loop the phase lead that keeps its margin above 55 degrees,
and the same coupling leaves a doublet whose size is the static shift of GP
with the output level and whose time constant is the gates' return. No
return time clears the 45 ns settling at every corner and keeps the other
rows: near the present Rb a longer return helps ss_hot and leaves the common
mode longer off at ss_cold, where the output stage turns it into a
differential error (attempts 3 to 5), and a return far slower than the track
phase holds an error over microseconds (attempt 8). Without the
coupling, settling is met at every corner tried and the SFDR at ss_cold
rises by 1.4 dB, so the next attempt belongs to the common-mode loop, a
lead of its own in the fast path, together with a higher output resistance
of the output stage (design review G3 and H3), which shrinks GP's static
shift. The row stays open in the list with 48.4 ns at ss_hot.

READY read at the edge that moves it
------------------------------------

The CI run of 690c7af gave the wake rows 598.6 ns at tt and 598.5 ns at
ff_hot, where the run of 9793cc8 had given 498.6 and 498.5 ns with the same
circuit; only the sequencer's netlist differed (the range change's two more
flip-flops). In the wake deck at tt READY rose at 1700.606 ns and HOLD fell,
ending the hold phase of a held sample, at 1700.600 ns: both follow the
same CLKQ edge, about 0.4 ns after it. The benches read READY at HOLD's
fall, so that sample counted as ready or not by a race of 6 ps, and one
clock of the wake figure with it. A converter reads READY during the hold
phase, and the sequencer moves READY only where a hold phase ends (apart
from its drop when FAST changes), so the benches now mark a sample
ready only if READY is high through its whole hold phase. On the same
waveforms every figure of the wake, wake_restart, range and sfdr benches is
unchanged (the first ready sample at tt and ff_hot is the one at 1800.6 ns,
edge 6 of the plan), and a unit test puts READY 6 ps on either side of the
fall and in the middle of a hold phase.

Sequencer netlist, reset test and flow figures
----------------------------------------------

Three failures met while building the sequencer's testbench, flow and
netlist. None changed the RTL.

1. Yosys's ``write_spice`` wrote the sequencer's cells without a
   ``.SUBCKT`` line, as a top-level deck, because ``hierarchy -top`` had
   marked the module as the top. ``rtl/spice.tcl`` now clears the top mark
   before writing. It also fails on any ``_NC`` node, because an open cell
   pin is written without a warning.
2. The reset test gave four unknown outputs on the RTL at power-up and
   none on the mapped cells. PD held 1 from time zero gives the RTL's
   ``always_ff @(posedge clkq or posedge pd)`` no edge, so no register was
   cleared, where the cells' reset acts on the level. The test now raises
   PD from unknown 1 ns after the start, as PD does while VDD ramps.
3. The first timing script printed a setup and hold slack of 0.0000 ns at
   both corners, because ``sta::worst_slack_cmd`` returns seconds. The
   script now uses ``worst_slack -max`` and ``-min``, which return
   nanoseconds, and ``righolt.seq_flow`` fails on a missing or infinite
   slack.

Held levels at DC
-----------------

The droop bench (``benches/droop.sp``, run by ``make datasheet`` outside CI
on the extracted core) wakes the IP with +0.8 V differential at the input,
stops CLK high after 20 clocks and runs on to 1000 s, so the floating gates
settle wherever the pseudo-resistors and the leakage of their switches put
them. The tracked level stays within 0.1% for 10.3 s at tt, 7.1 s at
ss_cold, 49 ms at ss_hot and 31 ms at ff_hot (fast range). After 1000 s the
differential output has moved by +70 mV at tt, +43 mV at ss_hot and
+219 mV at ff_hot, and the output common mode by -83, -73 and -179 mV. At
ss_cold the outputs jump between 10 and 20 s (to 1.07 V differential at a
common mode of 0.57 V) and both fall to VSS by 50 s and stay there, so the
IP leaves its operating point. The cause is not isolated. The gates'
differential signal decays as they leave the capacitive division (at tt
from 0.234 V to 0.09 V after 100 s), and the common mode moves first.
No fix is made; the datasheet states the figures, and the row dc_hold is on
the open list (design review F6 and S1).

The figures depend on the simulator's settings. With the default gmin of
1e-12 S, which ngspice puts across every junction and which outweighs the
pseudo-resistors (about 1e-14 S near zero bias), the level at tt left 0.1%
within about 30 ms. A drift of 1 mV came at 10.2 s with 1e-15 S and at
11.2 s with 1e-18 S (trapezoidal rule), so the bench uses 1e-15 S. With the
trapezoidal rule the time within 0.1% at ss_cold was 3.9 s against 7.1 s
with Gear, and at ff_hot 30 ms against 31 ms. At ff_cold both methods stop
in a sequencer cell near the release, because ngspice's smallest step is
1e-11 of the deck's 1 s largest step, so ff_cold has no figure yet.

A second ``make datasheet`` run, on 0b5ba07 in a fresh clone, whose
circuits equal those of c383066 but whose sequencer netlist is written by
``write_spice``, gave 7.0 s at tt and 5.6 s at ss_cold, and the same
figures within 1% at ss_hot and ff_hot (49.2 and 31.5 ms).

Model without the hold phase
----------------------------

The first model sampled the tracking loop where PHI falls and added a
pedestal taken from settled DC levels. Built from the block decks of the
extracted core at tt, it gave 67.8 dBc against the transistors' 63.2 dBc
(CI run of db58eaa), 4.6 dB apart, with HD3 setting both. A scratch
transient of the characterisation's own loop circuit at tt with the sfdr
bench's sine gave 62.7 dBc on the next stage's capacitors but 67.1 dBc on
the output read where PHI falls, so the missing distortion arises in the
hold phase. At the sine's largest slope the output rose 3.7 mV after the
track switches opened: the Miller current stops, and the output stage,
with the next stage's capacitor arriving at the previous sample, settles to
its own balance, which moves with the slope and the level. A staircase of
settled levels showed only 37 uV of such error, because a settled loop
carries no Miller current. The hold deck now drives a triangle at the
sine's largest slope and at half of it, and the model adds a held step fitted
against the output's slope and level (Behavioural model, Equations). The
model gave 62.7 dBc at tt in the model bench run on c4faf30 against the
transistors' 63.2 dBc.

CI time
-------

The CI run of fc75bab took 51 to 117 minutes of wall time and 372 to 433
CPU minutes on this machine's eight cores, against the plan's 200 CPU
minutes. ``rusage all`` in scratch copies of the decks at tt showed where
the time went.

ngspice expands every kit MOSFET with its own copy of the model bins, and
that expansion grows with the square of the instance count: the loop deck's
five copies of the analog circuit spent about 157 s of a 205 s run there
(6.9 s for one copy, 22 s for two). The loop deck now takes one copy
through its loop cuts in turn, with ``alter`` on the cut inductors and
capacitors and on the AC sources, and every figure agrees with the five
copies within 0.003 degrees, 0.006% and 0.001 mV at every corner and range
(24 to 35 s against 206 to 354 s per run). The model's characterisation
splits its two-copy loop deck the same way.

The mapped sequencer is about half of the MOSFETs of a whole-circuit deck.
In the offset deck at tt (fast range) its cells took the transient's matrix
load from 18.5 to 54.7 s and the expansion from about 6 to 19.9 s: the run
took 95 s of CPU with the mapped cells and 33 s with the sequencer's RTL in
Icarus through ``d_cosim``. The first RTL decks missed the transistors in
three ways:

* ``d_cosim`` takes the first node of a vector as its highest bit. The
  first wrapper read the vectors the other way round, so the sequencer saw
  FAST as its clock and never left reset.
* With ideal ramps on FGRST, OUTSEL and INSEL, and the bridges' default
  delays of 1 ns each, FGRST fell 2 ns late in its track phase. The nominal
  offset moved by 0.09 mV, and at ss_cold the output common mode at the end
  of the step bench's track phase moved by 5.4 mV and its settling time by
  1.3 ns. With the output gates as transistors the offset still moved by
  0.066 mV.
* A ``d_cosim`` delay of 1 ps stopped the run with "time reversal in
  Icarus Shim VPI", because ngspice stepped back behind Icarus's time.

The RTL now gives only the D inputs of the three flip-flops that drive
FGRST, OUTSEL and INSEL, long before their clock edges. Those flip-flops
and the two gates after them stay transistors on CLKQ, the input bridge
has a delay of 1 ps and ``d_cosim`` one of 0.25 ns. The nominal offset at
tt (mismatch off) then agrees with the mapped cells within 2.3 uV in the
fast range and 1.4 uV in the slow one, and the full-scale error within
4.8 uV. With mismatch, samples 1 and 2 of the fast-range offset at tt
gave 26.415 and -21.254 mV with the mapped cells and 26.460 and
-21.283 mV with the RTL. The wake decks, the range deck, the supply deck
and the sequencer's own tests keep the mapped cells.

Two levers moved their figures and were dropped. A sfdr record that starts
at READY, five clocks shorter, gave 56.45 dBc at ss_cold against 56.81 and
63.08 dBc at ff_cold against 63.4, because the first samples after READY
still carry the common mode's creep. A slow-range offset deck whose wake-up
ran on the 10 MHz clock gave a nominal offset of 3.89 mV against
-0.34 mV, falling from 8.9 to 3.3 mV over its four slow clocks, so the
offset does depend on the wake-up's clock within the record.

``.options klu`` gives the same held values within 1e-6 mV and about 10%
less CPU in the transient decks. The wake deck takes its restart case after
the first wake-up, and steps at most 0.5 ns instead of 0.2 ns: at tt and
ss_cold that gave the same wake time and ready count, and held values and
common-mode errors within 0.08 mV, at 411 to 424 s of CPU against 920 to
970 s. At ff_hot the wake time and ready count were the same and the
common-mode error after READY read 21.84 mV against 22.40 mV, at its
second ready sample, where the common mode still moves by about 5 mV in
the last nanosecond of the hold phase; every other sample there agreed
within 0.07 mV. The planted fault fast_reference_fingers is caught by the stack
row's DC runs instead of a supply transient.

The CI run of 647f924 on a clean clone with an empty HOME (exit 0) took
21 minutes 46 s of wall time and 145.8 CPU minutes on eight cores, and
every row kept its status. Against the decks of fc75bab, run one at a time
on this machine, the SFDR moved by at most 0.06 dB, the function error by
at most 0.03 mV, the wake time by at most 0.002 ns, the mismatch rows by
at most 0.08 mV, and the settling time by 0.04 to 0.69 ns. The step
bench's record has only four ready samples before its step, and they
still move by 0.11 to 0.43 mV, so its settling time, read where a tail of
about 0.04 mV/ns crosses the 1 mV band, moves by about 25 ns per mV of
the final value: 38.11 to 38.29 ns at tt, 40.59 to 40.32 at ss_cold,
48.39 to 48.66 at ss_hot, 30.25 to 30.21 at ff_cold and 44.24 to 44.93 at
ff_hot. Its CPU log also counted a 9.3-minute sfdr run of another command
on the same machine, so the watcher now counts only the simulators that CI
started.

Common mode at the wake-up
--------------------------

A copy of the wake deck that saves CMC, CZ, X, X0, FGCM minus FGREF, A, Y,
GP and the output common mode, with one release and 60 or 200 clocks after
it, was run on the extracted core at ss_cold and tt (one run each). At
ss_cold the tie holds the outputs at CMC, 0.68 V, until OUTSEL rises
250 ns after the release. The plates on the outputs then see them 0.22 V
low, the fast path steers its whole tail, and within 60 ns the outputs
overshoot to 0.97 V while the boost's X falls from 0.81 to 0.70 V. The
common mode then falls to 0.838 V at 0.8 us and creeps back with a time
constant of 2.5 to 3 us. After 20 us it settles at 0.905 V with CMC at
0.636 V (0.683 V at the release) and X at 0.568 V, 0.34 V below X0, so the
boost's halves are almost off. The held output moves from 496.45 mV at
1 us to 498.65 mV at 20 us. At tt the same sequence ends with X 40 mV
below X0 and CMC 8 mV below its start.

Two causes add up. The boost is a lag with a DC gain near 100 at ss_cold
and a pole near 2 us, and it integrates the same error as the slow path, so
the two settle anywhere along a line set by their offsets, and the slow
path's time constant is multiplied by the boost's gain. And the tie puts
CMC at the level that balances the output stage with the outputs at 0.68 V,
where M7's VSD is 0.2 V larger than at VCM, 47 mV above CMC's balance at
ss_cold.

The post step of the wake bench now fails when the held output moves by
more than 0.1 mV over the last ten ready samples of a release, so the
figure is never read against an output that still creeps. With the
circuit above this holds at ss_cold (0.345 mV over the first release's
last ten samples), so the wake bench gives no figure there.

Attempts on the extracted core, in scratch copies (wake figures of the
first release; loop margins over every state; one run each):

1. The boost held at X0. CMC started 18 mV above its balance and the
   common mode crept back with a time constant of 1.4 to 1.9 us.
2. Rx0 of l 60 instead of 300, a fifth of the boost's DC gain. The same
   creep as attempt 1; 1398.7 ns and 6 bad samples at ss_cold.
3. The boost held, the slow path at eight times its current. The wake-up
   settled by 1.6 us at ss_cold, but the hold state's common-mode margin
   fell to 3 to 31 degrees and the common mode settled 21 mV high.
4. The boost's halves removed and the sinks' fixed share recounted from 23
   to 20 fingers. The wake rows were met at every corner (598.4 to
   598.7 ns, no bad sample) and CMC started within 8 mV of its balance, but
   the common mode after READY was 24 to 64 mV off, the held output still
   moved by 0.29 mV over the last ten samples at ss_cold, and settling
   became 49.9 ns at tt, 67.6 at ss_hot and 52.3 at ff_hot, because the
   sink gates' doublet grew with fewer fingers on Cb. Not kept.
5. Attempt 4 with a second slow pair that acts only in track phases
   between OUTSEL and READY. It integrated the overshoot after OUTSEL and
   left CMC 20 mV above its balance at READY: 70 mV of common-mode error
   and 13 bad samples at ss_cold.
6. Attempt 4 with the slow path at eight times its current in track phases
   only. The wake rows were met and settled at every corner (at most
   0.024 mV over the last ten samples), but switching the extra tail on at
   each track phase kicked the common mode by 40 to 56 mV every period, so
   it sat 18 to 28 mV low at the held samples, and settling at ss_hot
   became 62.5 ns.
7. Attempt 4 with the slow path at two and three times its current. The
   hold state's margin fell to 52.8 and 49.9 degrees, and the wake-up at
   ss_cold gave 3 and 9 bad samples.
8. Attempt 4 with the tie shifted up by 8 uA through 31 kohm from the
   outputs to CMC. CMC charged its 6 pF through the resistor and rang, the
   outputs reached 1.6 V during the tie, and 12 samples were bad.
9. Attempt 4 with one more sink finger on each output while OUTSEL is
   low, for M7's larger VSD during the tie. CMC then started at its
   balance (0.687 V against 0.688 V at ss_cold), but the outputs started
   lower and overshot to 1.03 V: 56 to 66 mV of error and up to 2 bad
   samples.
10. Attempt 9 with the sink gates on VBN (no Cb, Rb) and a degenerated
    fast pair as the common-mode loop's own lead (the two halves of its
    tail joined by Rsf with a 53 um MIM across it). Settling was 18.8 ns
    at tt and 19.0 ns at ff_hot, but at ss_hot the step bench's common
    mode rang near 2 MHz after its wake-up (from -276 to +339 mV) and
    settling took 90.4 ns, and the loop bench found no DC point at ff_cold
    in the fast range.

A separate first cut (schematic only) moved the fast path and the boost
into the pairs' tails through a mirror node VT, put the sink gates on VBN
with the same degenerated lead, and raised M7/M8 to 32 fingers. It settled
in 15.5 to 25.5 ns at every corner with every common-mode margin at 58
degrees or more, took M5's current at tt from 319 to 234 uA, and also
lost the loop bench's DC point at ff_cold in the fast range; its stage 1
has no layout yet, and its wake-up and SFDR were not run.

11. Attempt 6 with the sink gates on VBN, without Cb, Rb and their
    switches, and the boost's stage removed. Settling was 18.9 to 36.6 ns
    at the five corners, the common-mode margin 57.0 degrees or more in
    every state (ff_cold, fast range, next stage's switch open, the
    lowest), the wake rows were met and settled at every corner (598.4 to
    598.7 ns, no bad sample, both releases) and the SFDR at ss_cold rose to
    58.8 dBc. The common mode after READY was 28 to 61 mV off, and 0.6 to
    34.6 mV at the end of the step bench's track phase. Kept.

A degenerated fast pair as the lead (Rsf of 0.74 to 3 kohm with Csf of 53
or 75 um) lowered the common-mode margin in every one of eight versions on
the base of attempt 11, to 7.8 to 48.7 degrees at ff_cold in the fast
range: with every loop open the output common mode has a resonance near
8 MHz there (+41.6 dB), A's common-mode impedance turning inductive behind Y
against the Miller-multiplied outputs, and the undegenerated fast path,
crossing near 23 MHz, damps it with its gain below crossover, which the
degeneration divides by about four. Raising M7/M8 to 32 fingers also cost
that margin (51.4 degrees). The sink gates on VBN needed no lead of their
own once the boost was gone.

What is left is the step of 0.2 V that the outputs see when their plates
return, and the common mode that it leaves after READY: the tie must hold
the outputs at VCM rather than at CMC, with CMC at its balance.
