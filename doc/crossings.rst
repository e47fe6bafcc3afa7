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
circuits of commit c807ea3 (the drawn first stage's extracted netlist, every
other block a schematic), two simulations at a time with one thread each.
The 20 runs took 25 minutes of wall time (00:54 to 01:19 by the times of
the scratch configuration and of ``figures.txt``). The target ended with
exit status 2, because two function runs missed their row; every run gave
its figures.

Function (func), largest held-sample error against the limit of 20 mV:

==================  ==================  ==================
Crossing            Fast range          Slow range
==================  ==================  ==================
ss_cold_typical_rc  148.6 mV (missed)   9.1 mV
ff_hot_low_supply   5.0 mV              1.6 mV
ff_hot_high_rc      6.4 mV              5.2 mV
ss_cold_low_rc      199.4 mV (missed)   5.8 mV
==================  ==================  ==================

At both ss crossings READY marks 9 samples instead of 10.

Loop gain (loop). The tracking loop's unity-gain frequency fu is given over
both load states of the next stage, the margins and the common-mode
crossover fc with the next stage's switch open and closed. The hold margin
of the common-mode loop is estimated from the overshoot of a 10 uA step;
no run overshot, which the bench prints as 73.8 degrees. The hold level is
the output common mode before that step.

.. list-table::
   :header-rows: 1

   * - Crossing, range
     - fu (MHz)
     - PM open / closed (deg)
     - CM fc open / closed
     - CM PM open / closed (deg)
     - CM hold step (mV)
     - CM hold level (V)
   * - ss_cold_typical_rc, fast
     - 44.7 to 45.9
     - 75.1 / 76.2
     - 21.7 / 21.6 MHz
     - 74.9 / 77.6
     - -3.9
     - 0.912
   * - ss_cold_typical_rc, slow
     - 30.8 to 32.4
     - 73.4 / 75.7
     - 180 / 177 kHz
     - 105.5 / 99.8
     - -7.8
     - 0.911
   * - ff_hot_low_supply, fast
     - 37.6 to 47.4
     - 77.7 / 71.1
     - 13.8 / 10.4 MHz
     - 77.7 / 85.7
     - -4.8
     - 0.916
   * - ff_hot_low_supply, slow
     - 22.0 to 29.7
     - 74.8 / 65.6
     - 363 / 351 kHz
     - 109.6 / 101.2
     - -9.1
     - 0.913
   * - ff_hot_high_rc, fast
     - 34.0 to 40.8
     - 81.6 / 71.7
     - 20.0 / 14.1 MHz
     - 80.8 / 84.8
     - -4.1
     - 0.914
   * - ff_hot_high_rc, slow
     - 20.6 to 26.5
     - 78.3 / 66.9
     - 4.20 / 3.10 MHz
     - 59.8 / 68.6
     - -7.5
     - 0.912
   * - ss_cold_low_rc, fast
     - 52.5 to 54.0
     - 73.1 / 74.2
     - 18.7 / 18.6 MHz
     - 68.4 / 72.3
     - -4.2
     - 0.912
   * - ss_cold_low_rc, slow
     - 33.5 to 35.4
     - 72.1 / 74.6
     - 185 / 182 kHz
     - 102.6 / 97.4
     - -8.4
     - 0.912

Every track-state margin is met, the lowest being the common-mode loop's
59.8 degrees at ff_hot_high_rc in the slow range. The crossover measure
that found no crossing at ss_cold_low_rc on the earlier stage found one on
this circuit.

Power-down current (pd), with the limit of 2 uA:

==================  ========
Crossing            ipd
==================  ========
ss_cold_typical_rc  0.002 uA
ff_hot_low_supply   0.141 uA
ff_hot_high_rc      0.198 uA
ss_cold_low_rc      0.002 uA
==================  ========

Open cases
----------

The following cases miss a row at a crossing and are open:

* The function error in the fast range at ss_cold_typical_rc (148.6 mV)
  and ss_cold_low_rc (199.4 mV). Both are the ss_cold collapse of the
  locked corner: the first-stage stack does not close at 1.7 V and -40 C
  (design review V2, ``headroom`` in the open list).

The earlier stage (commit ad158a3) missed the function row at the same two
crossings (35.6 and 25.1 mV) and the common-mode hold margin at
ss_cold_low_rc (16.3 degrees); the hold margin is now met there.
