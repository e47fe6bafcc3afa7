Crossings of the specification's ranges
=======================================

The locked corners pair slow devices with a low supply and high passives, and
fast devices with a high supply and low passives. The crossings below take the
other combinations that the specification's ranges allow (1.7 to 1.9 V, -40 to
85 C). Each block's shortest bench is run there once, outside CI. The locked
ss_cold corner already has ss devices at 1.7 V and -40 C, so its crossing
takes typical passives.

==================  =======  ======  =====  ==========
Crossing            Devices  Supply  Temp   Passives
==================  =======  ======  =====  ==========
ss_cold_typical_rc  ss       1.7 V   -40 C  typical
ff_hot_low_supply   ff       1.7 V   85 C   low
ff_hot_high_rc      ff       1.9 V   85 C   high
ss_cold_low_rc      ss       1.7 V   -40 C  low
==================  =======  ======  =====  ==========

The loop bench covers righolt_stage1, righolt_stage2 and righolt_cmfb in both
ranges. The func bench covers righolt_bias, righolt_fgate and righolt_clkgen
in both ranges, and the pd bench covers the power-down path of the bias and
the clock gating. ``make -j2 crossings`` writes the scratch configuration
``build/crossings.toml``, which includes ``signoff/righolt.toml`` and adds the
four corners, runs each bench with ``signoff sim`` at each crossing, and
collects what the runs print, each with its exit status, in
``build/crossings/figures.txt``. A missed row does not stop the other runs,
but the target fails at the end if any run missed a row or gave no value.
The scratch configuration is not a sign-off and is never committed.

Results
-------

The figures below come from one run of ``make -j2 crossings`` on the
schematics of commit ad158a3, two simulations at a time with one thread each.
That stage had degenerated pairs but neither the fast common-mode path nor
the present VFG replica, so none of these figures describes the circuit on
main, and the crossings have not been rerun on it.
The 20 runs took 53 CPU minutes. The circuits will be rerun at every crossing
after the redesign of the common-mode loop and the first stage, and a case
that still misses there is mended and kept as a row, or listed as open.

Function (func), largest held-sample error against the limit of 20 mV:

==================  ==================  ==================
Crossing            Fast range          Slow range
==================  ==================  ==================
ss_cold_typical_rc  35.6 mV (missed)    18.1 mV
ff_hot_low_supply   16.0 mV             13.1 mV
ff_hot_high_rc      5.8 mV              9.4 mV
ss_cold_low_rc      25.1 mV (missed)    18.1 mV
==================  ==================  ==================

At both ss crossings READY marks 9 samples instead of 10.

Loop gain (loop). The tracking loop's unity-gain frequency fu and the
common-mode loop's crossover fc are given over both load states. The hold
margin of the common-mode loop is estimated from the overshoot of a 10 uA
step, and the hold level is the output common mode before that step. The
bench's intermediate measures (ph, phc, cmend, cmpeak, cmtrough) are left
out.

.. list-table::
   :header-rows: 1

   * - Crossing, range
     - fu (MHz)
     - PM open / closed (deg)
     - fc (kHz)
     - CM PM open / closed / hold (deg)
     - CM hold step (mV)
     - CM hold level (V)
   * - ss_cold_typical_rc, fast
     - 40.8 to 42.0
     - 79.1 / 80.5
     - 687 to 689
     - 134.4 / 107.9 / 62.1
     - -12.5
     - 0.910
   * - ss_cold_typical_rc, slow
     - 24.3 to 26.1
     - 77.2 / 80.3
     - 316 to 349
     - 88.4 / 75.2 / 61.5
     - -23.6
     - 0.908
   * - ff_hot_low_supply, fast
     - 31.3 to 40.3
     - 80.9 / 72.7
     - 775 to 1038
     - 168.6 / 159.2 / 57.8
     - -13.2
     - 0.910
   * - ff_hot_low_supply, slow
     - 17.6 to 24.1
     - 77.9 / 65.7
     - 320 to 340
     - 87.6 / 76.5 / 58.9
     - -25.3
     - 0.907
   * - ff_hot_high_rc, fast
     - 27.1 to 33.0
     - 84.5 / 74.6
     - 658 to 832
     - 143.4 / 128.0 / 59.4
     - -12.1
     - 0.907
   * - ff_hot_high_rc, slow
     - 15.4 to 20.3
     - 81.2 / 68.4
     - 284 to 307
     - 90.5 / 78.1 / 61.1
     - -23.8
     - 0.904
   * - ss_cold_low_rc, fast
     - 46.7 to 48.3
     - 77.2 / 78.8
     - not measured
     - not measured / not measured / 16.3 (missed)
     - -8.3
     - 0.873
   * - ss_cold_low_rc, slow
     - 26.9 to 29.0
     - 75.4 / 78.9
     - not measured
     - not measured / not measured / 60.4
     - -24.1
     - 0.909

At ss_cold_low_rc the bench's ``meas ac fc when tcdb=0 fall=1`` found no
crossing in either range, so ngspice left the track-state margins of the
common-mode loop empty and signoff voided both runs (phase_margin and
cm_phase_margin not measured). The other figures in that row are read from
the runs' own logs. In a scratch copy of the fast-range deck the
common-mode loop gain does fall through 0 dB near 875 kHz, and
``meas ... cross=1`` finds it there while ``fall=1`` and ``rise=1`` do not.
The hold margin of 16.3 degrees in the fast range misses the limit of 55
degrees, with the held common mode 27 mV below VCM before the step.

Power-down current (pd), with the limit of 2 uA:

==================  ========
Crossing            ipd
==================  ========
ss_cold_typical_rc  0.002 uA
ff_hot_low_supply   0.115 uA
ff_hot_high_rc      0.163 uA
ss_cold_low_rc      0.002 uA
==================  ========

Open cases
----------

The following cases miss a row at a crossing and are open:

* The function error in the fast range at ss_cold_typical_rc (35.6 mV) and
  ss_cold_low_rc (25.1 mV).
* The common-mode loop in hold at ss_cold_low_rc in the fast range
  (16.3 degrees).
* The loop bench's crossover measure at ss_cold_low_rc, which must find the
  common-mode crossover before its track-state margins can be judged there.
