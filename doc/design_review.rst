Design review
=============

The plan was reviewed before any design work, and the first transistor
circuit changed parts of it (see the changes to the architecture). The
changed plan then went to one fresh reviewer who was given only the
specification, the plan and the list of changes. This table keeps every
failing case found in those reviews and in a second reading of the plan,
with its severity, the fix or the reason for none, the run that covers it
and its result so far.

Results are from the schematic, in the sign-off run (``signoff run
signoff/righolt.toml``) of the circuits and benches of commit 83a3637,
unless another run is named. Scratch runs are
simulations of the same circuits outside the sign-off command.

Device thresholds for the headroom line
---------------------------------------

Read from DC operating points before sizing (scratch run, single devices at
the sizes then planned):

======================  ======  ========  ========  =======
Device                  tt      ss_cold   ss_hot    ff_cold
======================  ======  ========  ========  =======
nfet_01v8 W 12 L 1.5    0.62 V  0.70 V    0.58 V    0.67 V
pfet_01v8 W 200 L 2.5   1.06 V  1.17 V    0.98 V    1.15 V
pfet_01v8 W 20 L 0.5    1.00 V  1.12 V    0.91 V    1.09 V
======================  ======  ========  ========  =======

In the first circuit (scratch operating point of the core) the stack
VSG5 + VDSAT1 + VDSAT,tail is 1.556 V at tt and 1.577 V at ss_cold (1.7 V),
against the planned 1.45 V. At ss_cold M1 has 0.27 V across it for a
VDSAT of 0.18 V and the tail 0.17 V for 0.13 V, which leaves about 0.1 V of
swing at A.

Findings
--------

.. list-table::
   :header-rows: 1
   :widths: 6 34 9 25 13 13

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
     - Result so far
   * - R1
     - The next stage's switch closed before the sample was taken and pulled
       the output with the loop still closed.
     - serious
     - HOLD output from the clock generator; every transient bench loads each
       output with a transmission gate and 2 pF switched by HOLD.
     - step, func, sfdr
     - Function 7.4 mV at tt in the fast range (met). Settling 120 ns at tt (missed, see F2).
   * - R2
     - The 2 pF was budgeted in the wrong phase, so the common-mode loop's
       crossover in track was 2.7 times too high.
     - serious
     - Dominant pole at CMC; the loop bench prints the tracking loop with the
       next stage open and closed, and the common-mode loop in track (both
       loads) and in hold. Hold cannot be linearised (GP floats), so its
       margin is estimated from the overshoot of a common-mode step.
     - loop
     - Tracking loop 56.3 to 80.7 degrees at every corner, both ranges, next stage open and closed (met). Common-mode loop 73 to 169 degrees in track and 56.9 to 63.2 degrees (estimate) in hold (met).
   * - R3
     - M5/M6 mismatch made the offset row unreachable.
     - serious
     - M5/M6 504 um2 each; 30 mismatch samples in each range.
     - offset
     - 3 sigma 20.4 mV in the fast range (sigma 6.3 mV, missed) and 15.7 mV in the slow range (sigma 4.8 mV, met).
   * - R4
     - No SFDR margin at ss_hot.
     - moderate
     - T0 of 46 dB (45.9 dB at tt); SFDR at all five corners.
     - sfdr; model (model_agreement)
     - 53.7 dBc at tt, 56.5 at ss_hot, 47.1 at ff_cold, 41.2 at ff_hot, 25.8 at ss_cold (missed).
       In the CI run of db58eaa 63.2 dBc at tt and 61.9 at ss_hot, 56.8 at
       ss_cold (missed). The model gives 62.7 dBc at tt from its own
       block runs, 0.52 dB from the transistors (model bench on c4faf30),
       and finds the held step of the hold phase the largest part of HD3.
   * - R5
     - The common-mode reference moved with VFG.
     - serious
     - FGREF, a dummy gate of the same divider on VCM; the wake bench prints
       the output common-mode error after READY.
     - wake
     - Output common-mode error after READY 123 mV at tt, 62 to 703 mV at the other corners (no limit; see F2).
   * - R6
     - A FAST change left READY high while the tails moved 4:1.
     - serious
     - The sequencer synchronises FAST and reruns the sequence; READY also
       drops combinationally while the FAST pin differs from the value of
       the last sequence.
     - seq_bench (sequencer_bench); range (range_change)
     - Closed. The sequencer bench changes FAST before, during and after
       the sequence on the RTL and the mapped cells with 0 failures, and
       the range bench gives 0 bad samples at every corner (CI run of
       db58eaa, extracted core).
   * - R7
     - Headroom at ss_cold, 1.7 V.
     - serious
     - Thresholds measured and recorded above. Not fixed: the stack exceeds
       the planned 1.45 V.
     - func, sfdr at ss_cold
     - Open. Function 62 mV and SFDR 25.8 dBc at ss_cold (missed).
   * - R8
     - The noise estimate left out M5/M6 and the resistors.
     - moderate
     - The model's noise is ``.noise`` of the whole closed tracking loop in
       track, with every device and resistor.
     - model (noise, stretch)
     - Open. The estimate is 1134 uVrms at tt in the fast range and 787 to
       1232 uVrms over the corners and ranges (model table of ``make
       model`` on 3158f9c), above the stretch row's 150 uV.
   * - R9
     - The slow range halves the pairs' overdrive.
     - moderate, accepted
     - Slow-range SFDR goes in the datasheet.
     - not run
     - Open. The function bench covers ±0.8 V in the slow range.
   * - R10
     - Simulation cost left out the planted faults.
     - moderate
     - Each bench's CPU time is listed in the README.
     - CI log
     - 145.8 CPU minutes and 21 minutes 46 s on eight cores in the CI run of
       647f924, and 140.4 CPU minutes and 20 minutes 40 s in that of
       e33e8ca, planted faults included (0.9 CPU minutes of ngspice); each
       bench's CPU time is in the README.
   * - S1
     - With pseudo-resistors only to VFG the loops have no feedback at DC,
       and an offset integrates to a rail.
     - serious
     - Each gate has a second pseudo-resistor chain from its own plate, in
       the ratio of its capacitors.
     - none
     - Fixed in the circuit but the DC loop gain is not shown by
       simulation. ngspice cannot solve the DC point of the floating gates
       with its default gmin, because gmin outweighs the pseudo-resistors.
       The droop bench (gmin 1e-15 S, 1000 s in track) shows what the
       chains leave: at ss_cold both outputs fall to VSS within about
       50 s, so the DC feedback does not hold the operating point there.
       Listed as open (pseudo_dc, dc_hold).
   * - S2
     - A full-scale input in the slow range nearly saturates the pairs at
       ff_cold.
     - moderate
     - The function bench holds +0.8 and -0.8 V in both ranges. The
       full-scale mismatch run is not built.
     - func
     - Slow range: 17.9 mV at tt, 28.3 mV at ff_cold (missed), 31.3 mV at ss_cold (missed).
   * - S3
     - The wake row ignored READY, so READY could mark wrong samples as valid.
     - serious
     - PD is released 2 ns after a rising CLK edge; wake_ns runs to the first
       sample with READY high; every READY sample more than 1 mV off is
       counted in the project row ready_valid.
     - wake
     - The bench now shows the case. 7 samples at tt and up to 21 at ff_hot are marked valid while more than 1 mV off, and wake takes 1399 to 2898 ns (both missed, see F2).
   * - S4
     - READY stayed high for two or three clocks after FAST changed.
     - serious
     - READY is forced low while the FAST pin differs from the value of the
       last completed sequence.
     - seq_bench (sequencer_bench)
     - Closed. READY drops at the FAST change in every case of the
       sequencer bench (0 failures, run of 64d7171).
   * - S5
     - HOLD fell after PHINO, so the next stage could still be connected when
       tracking resumed.
     - moderate
     - PHI rises only after the HOLD pin, with its load, has fallen below
       mid-supply, plus about 0.3 ns. The maximum HOLD load is 100 fF, and
       the benches load HOLD with the next stage's inverter and switches.
     - clock generator scratch runs; step, func
     - Fixed. Scratch runs at all five corners: PHI rises 0.72 to 1.32 ns
       after HOLD falls.
   * - F1
     - The common-mode loop rang near 2.5 MHz between Y and the outputs.
     - serious
     - 5 pF from Y to VDD.
     - loop
     - Fixed. Track states: 73 to 169 degrees at every corner and range.
   * - F2
     - After a large step the output common mode drifts by several hundred
       mV within one track phase. A's common mode settles slowly through
       Y, the second stage multiplies it by about 45, and a common-mode loop
       of about 1 MHz cannot follow. The drift converts into a few mV of
       differential error.
     - serious
     - Not fixed. Faster loops on CMC rang in hold. The proposed fix is
       common-mode feedback into the first stage, so that the common-mode
       loop shares the Miller compensation of the tracking loop. That
       changes the architecture and needs its own review.
     - step, wake
     - Open. Settling 120 to 149 ns, wake 1399 to 2898 ns.
   * - F3
     - The common-mode loop can trim only 40 uA of a 280 uA sink. If M7 falls
       below the VBN mirror (short-L against long-L thresholds, slow range,
       corners) the outputs go to VSS.
     - serious
     - Not fixed in this circuit. The proposed fix is a larger CMC share of
       the sink, after F2 is solved.
     - func at every corner
     - Open. Function 143 mV at ff_cold and 94 mV at ff_hot in the fast range.
   * - F4
     - Clamping the sink gates to VBN in hold turns Cb into 1 pF on GP, which
       slows hold recovery.
     - serious
     - Moving Cb's plate to Y in hold was tried and caused a common-mode
       limit cycle with the faster loop. Not fixed.
     - func, step
     - Open. The first sample after a full-scale change is within 8 mV
       at tt.
   * - F5
     - The clamp loads VBN during wake-up.
     - moderate
     - Not fixed. VBN is driven by 40 uA in the fast range and 10 uA in the
       slow one.
     - wake
     - Open.
   * - F6
     - The plate-to-gate pseudo-resistors shift each gate's DC level towards
       its plate. Their mismatch gives a DC gain and offset error for
       inputs held longer than their time constant.
     - moderate
     - Not fixed. The sign-off benches last microseconds and cannot see
       it. The datasheet states the DC behaviour from the droop bench.
     - droop (``make datasheet``, outside CI)
     - Open. A +0.8 V input held in track stays within 0.1% for 31.5 ms
       at ff_hot, 49 ms at ss_hot and seconds at tt and ss_cold, with
       ff_cold not yet run (make datasheet on 0b5ba07, extracted core).
       The bench has no mismatch, so the drift is not only the chains'
       mismatch named here, and its cause is not isolated (dc_hold).
   * - F7
     - The slow-range supply current leaves less than the planned 30% margin.
     - moderate
     - The VFG replica draws 120 uA in both ranges. It could be cut to a
       wake-up boost.
     - supply
     - 0.440 mA at tt in the slow range (met, 12% below 0.5 mA).
   * - F8
     - A FAST change moves M9b and M7 by 4:1 at once, while the common-mode
       loop needs 0.3 to 1 us to move CMC, so the outputs can rail during
       the rerun of the wake sequence.
     - moderate
     - READY drops at once with the FAST pin, so no sample is marked valid.
       The outputs are not protected. The range-change run is not built.
     - range-change run (not built)
     - Open.

Review of the first circuit and of the revised plan
---------------------------------------------------

The first circuit was reviewed from its netlists and waveforms (D1 to D5),
and the revised plan went to one fresh reviewer with only the specification
and the plan (V1 to V6). Results marked tt come from ``signoff sim`` or from
copies of the bench decks that save the inner nodes, on the schematic except
where the extracted core is named. Every corner's figure comes from the
sign-off run listed in the README.

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 30 12 13

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
     - Result so far
   * - D1
     - The output common mode walked from 0.82 to 1.28 V in one track phase
       after a step.
     - serious
     - Fast path into A and B with a boost stage, the slow path kept on the
       sinks, the tails kept saturated by a higher VFG.
     - loop, step, wake
     - Open. No rail-to-rail cycle at tt. The sense divider's ratio was
       raised from about 0.10 to 0.25 and the VFG reset copy now matches
       the replica (design failures, attempts 8 and 9): the wake bench's
       common-mode error at tt fell from 112 to 56 mV (``signoff sim``,
       extracted core), and the common mode still falls to 0.81 V after
       READY at ss_hot (scratch copy of the wake deck, schematic).
   * - D2
     - The hold recovery took 35 ns at tt with a 6 ns time constant.
     - serious
     - Sink gates float in hold (Rb cut by a switch), so Cb leaves GP.
     - step (hold_recovery_ns)
     - Open. 13.8 ns at tt, 9.5 to 10.9 ns at ff, 17.8 and 19.2 ns at
       ss_cold and ss_hot (CI run of 89633e4, extracted core).
   * - D3
     - HD3 set the SFDR at every corner, 25.8 dBc at ss_cold.
     - serious
     - Both pairs degenerated between split tails; sfdr prints HD2, HD3 and
       the largest spur's bin.
     - sfdr
     - Open. 60.6 dBc at tt, 62.0 and 65.1 dBc at ff (HD3), 50.4 dBc at
       ss_hot and 33.4 dBc at ss_cold, where the stack does not close (V2)
       (CI run of 89633e4, extracted core).
   * - D4
     - The offset budget gave M5/M6 a size that the built circuit did not
       need, and their gate capacitance slowed Y.
     - moderate
     - Not resized in this circuit.
     - offset
     - Open, offset not rerun on this circuit.
   * - D5
     - The sequencer's SPICE came from a hand-written parser.
     - moderate
     - Replaced by Yosys's write_spice with the kit cells' port order
       (``rtl/spice.tcl``).
     - every deck that includes the sequencer
     - Closed. Same cells, nets and ports as before; the function bench at
       tt gives 2.617 mV fast and 6.469 mV slow with it (run of 64d7171).
   * - V1
     - Hold recovery and two-pole settling did not fit the hold phase.
     - serious
     - As D2; settling measured from PHI rising to 0.1%.
     - step
     - Settling 37.9 ns at tt, 30.8 and 35.0 ns at ff, 47.3 and 54.3 ns at
       ss_cold and ss_hot; the step settles within its track phase at every
       corner (CI run of 89633e4, extracted core).
   * - V2
     - The first-stage stack does not close at ss_cold, 1.7 V.
     - serious
     - Degeneration without DC drop. The VFG drop needed by the tails
       (0.28 V) takes the headroom back. Low-Vt loads raised A from 0.41 to
       0.87 V at ss_cold and the SFDR there from 26.8 to 32.2 dBc on the
       schematic, but moved the limit to the tails and cut the hold-state
       common-mode margin at tt to 44.6 degrees; not kept (design failures,
       headroom attempt 3).
     - sfdr, func at ss_cold
     - Open (headroom on the pending list).
   * - V3
     - The fast path's DC gain is near one, so the slow path must start
       where the outputs sit at VCM.
     - serious
     - Boost stage for DC gain. The slow path is not closed against VCM at
       wake; the wake-up tie of the first circuit is kept. A copy of the
       slow pair closed on the tied outputs against VCM was tried and
       failed: it cannot move CMC from its power-down level within the
       wake-up (design failures, attempt 10).
     - wake (cm_error_mv), step (cm_end_mv)
     - Open.
   * - V4
     - The fast path's halves were missing from the offset budget.
     - serious
     - Every half at A and B is 50 um2. Every term was estimated (design
       failures, Offset): the pairs, the split tails, the loads and the
       fast path's halves are of similar size, near 1.8 mV at the gates.
     - offset
     - Open. Sigma 9.0 mV in the fast range (CI run of af4ec8a); 8.4 mV
       with the fast tail cut to 77 uA, which was not kept.
   * - V5
     - The fast path costs 1.7 times its current in the slow range.
     - moderate
     - Its tail is 27 uA in the slow range and 217 uA in the fast one.
     - supply
     - 0.494 mA slow and 1.572 mA fast at tt (both met; the slow range has
       1% margin; CI run of 89633e4).
   * - V6
     - FAST reaches the bias before the synchroniser.
     - moderate, already handled
     - READY is forced low while the pin differs from the last sequence.
     - range; seq_bench
     - Closed. range_change 0 at every corner (CI run of db58eaa) and 0
       failures in the sequencer bench.
   * - D6
     - Raising the common-mode sense ratio from 0.10 to 0.25 raised the
       common-mode loop gain in every state; at ff_hot in the slow range
       its margin fell to 55.5 degrees against the 55 of the row (63.9
       before).
     - moderate
     - Not fixed yet. The slow range's fast-path tail (27 uA) could be cut
       by the same factor as the sense ratio rose.
     - loop
     - Met with 0.5 degrees to spare (CI run of 89633e4, extracted core).

Review of the drawn circuit and of the bias plan
------------------------------------------------

The drawn circuit was reviewed from its netlists and waveforms (E1 to E9),
and the plan revised for them went to one fresh reviewer (G1 to G6). The
results come from the sign-off run of commit 670b8b7 (the drawn first
stage's extracted netlist, every other block a schematic) unless the
schematic or another run is named; schematic figures come from ``signoff
sim ... --schematic`` of the same circuits.

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 30 12 13

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
     - Result so far
   * - E1
     - The stack did not close at ss_cold: A at 0.398 V, the feedback
       pair's lower tail in triode, the fast path's halves at the edge of
       saturation and the boost's halves off.
     - serious
     - Pairs of W 12 L 1 fingers and tails of W 12 L 2 fingers near
       moderate inversion, M5/M6 of W 15 L 0.5 fingers (VSG5 1.169 V at
       ss_cold), VFG from a pair finger over a resistor sized for every
       tail at every corner; the stack bench and its row.
     - stack row; sfdr, settling and function at ss_cold
     - Met. The stack row gives 71.1 mV or more at every corner in both
       ranges (71.1 at ff_hot, fast range; sign-off run of 670b8b7,
       extracted core). Function met everywhere (8.5 mV at worst,
       ss_cold); SFDR at ss_cold 56.8 dBc against 33.4 (missed); settling
       at ss_cold 40.6 ns against 47.3 (met).
   * - E2
     - The output stage's quiescent balance was not ratioed, so CMC sat
       near the top of its range at tt and the slow corners' common mode
       was 135 to 346 mV off.
     - serious
     - M7/M8 24 fingers of M5's finger; the sinks' fixed and trim shares
       whole W 12 L 2 sink fingers, with a fast-range group; the VFG
       replica from the pair's finger. The loop bench prints CMC in track
       and hold.
     - loop (cmc_track_v, cmc_hold_v); step cm_end_mv; wake cm_error_mv
     - CMC sits 0.52 to 0.66 V, within 0 to 62 mV of VBN, at every corner
       and range in track and hold (loop bench, schematic, and the
       crossings). The step bench's common-mode error at the end of track
       is 10.8 to 57.7 mV (extracted, against 18 to 288 mV before).
   * - E3
     - The held differential output followed the output common mode by
       about 57 mV per volt.
     - serious
     - The loop bench prints the common-mode to differential gain of the
       closed loop with 0.5 V at the input; the tails keep 72 mV or more
       above VDSAT.
     - loop (cm_to_diff_vv)
     - Not met: 0.010 to 0.033 V/V at the five corners on the schematic,
       0.014 to 0.030 at the crossings, against 0.01; four attempts
       recorded, the conversion located at the output stage (H3).
   * - E4
     - The plan's rows for the load (long M5, short M7) raised VSG5 and
       unratioed the output stage.
     - serious
     - One finger, W 15 L 0.5, for M5 to M8.
     - stack; loop
     - Closed as a sizing rule; VSG5 1.169 V at ss_cold.
   * - E5
     - The offset terms were estimated, not measured.
     - moderate
     - Not done yet; the weights run belongs with the offset
       work.
     - offset row
     - Open. The offset is 3 sigma -60.2 to +83.2 mV fast and -46.1 to
       +62.4 mV slow (sigma 23.9 and 18.1 mV, extracted), worse than
       before (G2).
   * - E6
     - The schematic and the extracted core disagreed at ss_cold (47.3
       against 148.8 ns of settling).
     - moderate
     - The stack now closes with margin in both views.
     - step and sfdr at ss_cold in both views
     - Settling at ss_cold 40.6 ns extracted, 42.7 ns on the schematic;
       SFDR at ss_cold 56.8 and 56.3 dBc.
   * - E7
     - CI took 53 minutes and 390 CPU minutes.
     - moderate
     - The loop deck takes one copy of the circuit through its loop cuts; the
       benches that only release the circuit run the sequencer's RTL through
       ``d_cosim``; the wake deck holds the restart case and steps at most
       0.5 ns; KLU in the transient decks; the model's loop decks split
       (design failures, CI time). The sfdr record that starts at READY and
       the slow-range offset with a fast-clock wake-up moved their figures
       and were dropped.
     - CI log; ``.ci/run`` prints its wall and CPU time and each bench's CPU
       time
     - Closed. 21 minutes 46 s and 145.8 CPU minutes on eight cores in the
       CI run of 647f924, every row with the status it had.
   * - E8
     - The load and degeneration resistors were drawn side by side, not
       interleaved.
     - minor
     - Each is drawn as equal series segments with their heads counted
       (Ra and Rb two, each Rs four), interleaved A B B A in the layout.
     - LVS; core sign-off
     - Drawn and checked: LVS matches, DRC is clean and the layout fault
       is caught (core sign-off, see the layout document).
   * - E9
     - The wake bench's title spoke of a 1 V input while its sources gave
       0.5 V.
     - minor
     - Title corrected.
     - reading
     - Closed.
   * - G1
     - At ss_cold the switches that carry a signal or VFG have a dead
       band, and the gates were captured about 80 mV short of VFG.
     - serious
     - Low-Vt W 40/128 plate switches, low-Vt transmission-gate reset
       switches, a low-Vt next stage in the benches; the switch bench and
       its plate_ron row; reset copies of VBN and VPB so the bias settles
       before edge 3.
     - switch (plate_ron row); wake at ss_cold
     - Met: plate Ron C at most 0.089 ns at ss_cold (limit 0.1 ns), reset
       switches at most 2.24 kohm. In the wake bench at ss_cold VFG is
       1.0 mV above its final value on edge 3 and the gates are released
       on it (schematic).
   * - G2
     - The offset budget cannot close with the levers first named: the
       load's weight is about 1.6 V (gm/I)5.
     - serious
     - Not closed. M5 runs at a higher (gm/I) than before because the
       stack at ss_cold needs its low VSG, and it carries the fast path's
       and the boost's current; the fast path does not yet steer a share
       of the tails.
     - offset row
     - Open, and worse than the drawn circuit (see E5).
   * - G3
     - One short length for M5 and M7 puts ro5 beside R in the first
       stage's gain.
     - moderate
     - L 0.5 taken for GP's capacitance; the loop bench prints T0.
     - loop (t0_db)
     - T0 is 37 to 41 dB at every corner and range (schematic), below 46
       dB. M5/M6 and M7/M8 at L 1 gave 47.2 dB at tt and 46.7 dB at
       ss_cold but a tracking margin of 51 degrees and a stack margin of
       63.5 mV, and were not kept (H3).
   * - G4
     - The wake-up asked one node for two levels.
     - serious
     - OUTSEL returns the plates on the outputs one phase after FGRST
       falls and the stage tracks from then until INSEL. The plan's CMC
       hold without a tie was built and failed at every corner; the
       outputs are tied to CMC while OUTSEL is low instead (design
       failures, Wake-up with OUTSEL). A restart bench releases again
       after 40 clocks of power-down.
     - wake, both releases (cm_edge4_mv, cm_error_mv)
     - wake met at tt, ss_hot and both ff corners (598.4 to 598.7 ns) and
       missed at ss_cold (1298.7 ns, 6 samples marked valid too early);
       the common mode is 54 to 78 mV off on edge 4 and 22 to 62 mV off
       after READY (extracted, both decks, CI run of db58eaa).
   * - G5
     - The fast path's halves scale by more than 4:1 while the sinks'
       fixed share scales 4:1; an integrating boost and CMC null
       different offsets.
     - moderate
     - The sinks' fixed share has a fast-range group; the boost is a lag
       of gain near 30 to its reference level.
     - loop (CMC in both ranges)
     - CMC within 62 mV of VBN in both ranges (loop bench, schematic).
       The boost's level against its reference was not read again after
       the last change of the sink count.
   * - G6
     - The cost budget exceeded the specification's aim.
     - moderate
     - As E7.
     - CI log
     - Closed. 145.8 CPU minutes against 200 and 21 minutes 46 s against the
       30-minute aim (CI run of 647f924, eight cores).

Cases found in the bias work
----------------------------

Found while closing the rows of the bias work, from the inner nodes'
waveforms (design failures, FAST changed while running, Common mode into
the held differential and Settling at ss_hot).

.. list-table::
   :header-rows: 1
   :widths: 6 34 9 25 13 13

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
     - Result so far
   * - H1
     - After a FAST change the outputs reach both rails for about 300 ns
       while VBN moves, and READY rose again while the slow range was still
       settling by about 0.15 of its error per clock, so one sample was
       marked valid 1.2 to 1.7 mV off.
     - serious
     - The sequencer keeps READY low for two more clocks after a range
       change (six in all); the release keeps its four.
     - range (range_bad_samples)
     - Met: 0 at tt, ss_cold, ss_hot, ff_cold and ff_hot (extracted, CI
       run of db58eaa), against 1 at tt and ff_hot before.
   * - H2
     - The held error at ss_hot has a 2.8 mV tail with a 35 to 40 ns time
       constant: the sink gates return through Rb with Cb and M9's gate
       (about 3.2 pF), a doublet the stage's comment had put at 6 ns.
     - serious
     - None yet. Six changes of Rb and Cb moved the residue between ss_hot
       and ss_cold without removing it. Without the coupling (sink gates
       on VBN) settling was met at every corner tried and the SFDR at
       ss_cold rose to 58.2 dBc, but the common-mode margin fell to 50.1
       degrees, because the coupling gives that loop its phase lead; a
       1 us return moved the doublet into the wake rows. Twelve attempts
       in all.
     - step (settle_ns) at ss_hot and ss_cold
     - Missed at ss_hot: 48.4 ns (extracted; 39.9 ns on the schematic).
       Met since the sink gates sit on VBN without the boost (J4).
   * - H3
     - The common-mode to differential gain is set at the output stage,
       where M7/M8 and the sinks sit at 0.65 and 1.15 V, not in the pairs;
       the loop only divides it.
     - moderate
     - None yet. Faster degeneration, longer pair fingers, longer M5/M7
       and a split of the gates' fixed plates were tried; none met 0.01 V/V
       at every corner without losing the margins.
     - loop (cm_to_diff_vv, t0_db)
     - Missed: 0.010 to 0.033 V/V (schematic); the best, M5/M7 at L 1,
       gave 0.011 at tt and 0.019 at ss_cold with the tracking margin at
       51 degrees.
   * - H4
     - READY and the end of a hold phase follow the same CLKQ edge within
       6 ps, and the benches read READY at HOLD's fall, so a netlist change
       moved the wake rows by one clock (498.6 to 598.6 ns at tt).
     - moderate
     - Benches mark a sample ready only if READY is high through its whole
       hold phase, as a converter reading READY during hold sees it; the
       sequencer moves READY only where a hold phase ends, apart from its
       drop when FAST changes.
     - unit test of the held samples; wake (both releases), range
     - The figures of the CI run of 690c7af are unchanged when its
       waveforms are read this way, and the CI run of db58eaa, which reads
       them so, gives the same: 598.4 to 598.7 ns at every corner but
       ss_cold.

Cases found in the common-mode work
-----------------------------------

Found while reading the wake deck's inner nodes on the extracted core
(design failures, Common mode at the wake-up).

.. list-table::
   :header-rows: 1
   :widths: 6 34 9 25 13 13

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
     - Result so far
   * - J1
     - The wake figure was taken against the last held sample while the
       output still crept, so at ss_cold 1298.7 ns was read against a
       sample 0.345 mV short of where the output settles 20 us later.
     - serious
     - The wake bench's post step fails when the held output moves by more
       than 0.1 mV over the last ten ready samples of either release.
     - unit tests of the post step (a settled record, a creeping record, a
       missing column); wake, both releases
     - Applied to the waveforms of the CI run of 647f924 it refuses ss_cold
       (0.345 and 0.34 mV) and passes the other corners (at most
       0.05 mV).
   * - J2
     - The boost and the slow path integrate one error and settle along a
       line set by their offsets: at ss_cold X ends 0.34 V below X0, the
       boost's halves nearly off, and the slow path's time constant grows
       by the boost's gain to 2.5 to 3 us.
     - serious
     - None yet. Holding or removing the boost removes the line but costs
       settling through the sink gates' doublet, and a faster slow path
       loses the hold state's margin (design failures, attempts 1 to 7).
     - wake at ss_cold (saving CMC and X); loop (cm_pm_deg in hold)
     - Open.
   * - J3
     - The tie holds the outputs at CMC, 0.62 to 0.70 V, so when the plates
       on the outputs return they see a step of about 0.2 V, and the
       outputs overshoot to 0.97 to 1.04 V before READY.
     - serious
     - None yet. A resistive shift of the tie rang, and correcting CMC's
       start for M7's VSD made the step larger (attempts 8 and 9).
     - wake (cm_edge4_mv, cm_error_mv)
     - Open: 54 to 78 mV at edge 4 and 22 to 62 mV after READY (CI run of
       647f924).
   * - J4
     - The sink gates' coupling to GP through Cb leaves a doublet of 35 to
       40 ns in the step response at ss_hot (H2).
     - serious
     - The sink gates sit on VBN and the boost is gone (design failures,
       attempt 11); the common-mode loop keeps its margin without a lead.
     - step at every corner; loop (cm_pm_deg)
     - Met: 18.9 to 36.6 ns at every corner, common-mode margin 57.0
       degrees or more (CI run of 0695e21).
   * - J5
     - With a full-scale input READY marks held samples over 1 mV off at
       ss_cold, after a release or a FAST change.
     - moderate
     - None in the circuit. Documents state READY's count and the benches'
       +0.5 V.
     - wake, range
     - Open.

Review of the common-mode rework
--------------------------------

The changed plan (the boost left out, the slow path at eight times its
current in track, the sink gates on VBN, the fixed share recounted) went to
one fresh reviewer with only the specification, the plan and the changes
to it, working by reading and hand arithmetic, with the figures of the
scratch runs of attempt 11. Its findings are L1 to L9.

.. list-table::
   :header-rows: 1
   :widths: 6 34 9 25 13 13

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
     - Result so far
   * - L1
     - SFDR at ss_cold stays under 60 dBc (58.9 dBc); the plan's HD3
       relation predicts -60.5 to -58.4 dBc with T0 of 37 to 41 dB.
     - serious
     - None in this change; T0 (design review G3) and the signal-dependent
       common mode are the levers.
     - sfdr at every corner
     - Open, see the open list.
   * - L2
     - The PHI-switched tail weights the slow integrator 8 to 1 towards
       track, so a common-mode pedestal at PHI's fall lands in every held
       sample; the held common mode is 28 to 61 mV off VCM.
     - moderate
     - None yet; the reviewer proposes the extra tail late in track only,
       and cancelling the common-mode part of S1/S2's charge.
     - wake (cm_error_mv); step (cm_end_mv)
     - Open.
   * - L3
     - Without the boost a common-mode error made early in track decays
       with Y's corner (about 140 ns closed loop), so about 70% of it is
       left at PHI's fall.
     - moderate
     - None yet; a band-pass boost without DC gain, reset with FGRST, is
       proposed.
     - step at ss_cold and ss_hot
     - Open; cm_end 0.7 to 34.6 mV (CI run of 0695e21).
   * - L4
     - The slow path's crossover in track, by extrapolation near 10 MHz,
       breaks the plan's rule that it stay under Y's corner and the fast
       loop; the margins are of frozen states, not of the switched loop.
     - moderate
     - None yet; a track-to-hold ratio near 3 or a larger Ccmc is
       proposed, with a long transient checked for period-two ripple.
     - loop (each path's crossover); a long transient at ff_cold, not
       built
     - Open. The wake and step benches show no period-two ripple over 30
       and 10 clocks.
   * - L5
     - The loop bench's common-mode to differential ratio rose from 0.011 to
       0.029 to 0.06 to 0.18 V/V because its denominator, the residual
       output common mode, fell about eightfold; the budget of 0.01 V/V is
       no longer measured by it.
     - moderate
     - None yet; a bench that forces the output common mode and reads the
       held differential is proposed.
     - func with VCM moved, not built
     - Open.
   * - L6
     - The fixed share's fast-range group is 2 fingers where the copying
       rule gives 3, so the trim carries about one finger in the fast range.
     - minor
     - None; the trim covers it with CMC within 25 mV of VBN.
     - loop (cmc_track_v)
     - CMC 0.524 to 0.688 V in track (CI run of 0695e21).
   * - L7
     - With the sinks on VBN their Cgd couples the output common mode into
       every tail through VBN, about 2 mV of signal-dependent held common
       mode after a large step.
     - minor
     - None yet.
     - step at ss_cold with VBN saved, not run
     - Open.
   * - L8
     - Without Cb the falling output is not boosted in hold; the hold
       recovery budget of 2.5 ns stays unmet.
     - minor
     - None; recorded.
     - step (hold_recovery_ns)
     - 15.6 to 22.9 ns (CI run of 0695e21), as before.
   * - L9
     - Wake at tt, ff_cold and ff_hot, the range deck, the slow-range supply
       and the offset were not rerun before the review.
     - moderate
     - Rerun.
     - wake, range, supply, offset
     - Every row in the CI run of 0695e21: the wake rows met at every
       corner (598.4 to 598.7 ns, no bad sample, both releases), the range
       row met, slow-range supply 0.291 mA, offset sigma 14.5 and 10.6 mV.
