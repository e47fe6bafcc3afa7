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

The stack bench covers the first stage's headroom and the switch bench the
switches, the loop bench covers righolt_stage1, righolt_stage2 and
righolt_cmfb in both ranges. The func bench covers righolt_bias, righolt_fgate and righolt_clkgen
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
circuits of commit 670b8b7 (the drawn first stage's extracted netlist,
every other block a schematic), two simulations at a time with one thread
each, beside a sign-off run on the same machine. The 32 runs took 25
minutes of wall time (08:01 to 08:26). The target ended with exit status 0:
every run gave its figures and no row was missed.

Stack, smallest margin over VDSAT (limit 50 mV), switch (plate Ron C, limit
0.1 ns), function (limit 20 mV) and power-down current (limit 2 uA):

==================  ==============  ========  =============  ========
Crossing            Stack fast/slow Plate     Func fast/slow ipd
==================  ==============  ========  =============  ========
ss_cold_typical_rc  98.0 / 175.1    0.089 ns  5.9 / 7.2 mV   0.003 uA
ff_hot_low_supply   64.5 / 184.3    0.038 ns  5.6 / 9.5 mV   0.143 uA
ff_hot_high_rc      146.0 / 264.6   0.030 ns  1.5 / 4.9 mV   0.200 uA
ss_cold_low_rc      67.7 / 159.0    0.089 ns  5.5 / 9.1 mV   0.003 uA
==================  ==============  ========  =============  ========

Stack margins are in mV. At both ss crossings READY marks 9 samples instead
of 10 in the function bench.

Loop gain (loop), with the next stage's switch open and closed. The hold
margin of the common-mode loop is estimated from the overshoot of a 10 uA
step. T0 is the tracking loop's gain at 10 kHz, and CM to diff the
differential output per volt of output common mode with 0.5 V at the input.

.. list-table::
   :header-rows: 1

   * - Crossing, range
     - fu open / closed (MHz)
     - PM open / closed (deg)
     - CM PM open / closed / hold (deg)
     - T0 (dB)
     - CMC (V)
     - CM to diff (V/V)
   * - ss_cold_typical_rc, fast
     - 37.0 / 29.5
     - 83.5 / 71.9
     - 68.1 / 72.7 / 65.5
     - 40.1
     - 0.659
     - 0.027
   * - ss_cold_typical_rc, slow
     - 12.9 / 9.9
     - 79.0 / 66.7
     - 70.1 / 104.7 / 66.7
     - 37.3
     - 0.609
     - 0.015
   * - ff_hot_low_supply, fast
     - 36.0 / 29.2
     - 78.9 / 64.0
     - 70.2 / 79.3 / 61.1
     - 38.4
     - 0.597
     - 0.024
   * - ff_hot_low_supply, slow
     - 12.0 / 9.1
     - 74.2 / 61.9
     - 99.2 / 105.2 / 63.4
     - 35.4
     - 0.518
     - 0.016
   * - ff_hot_high_rc, fast
     - 28.3 / 24.0
     - 84.7 / 69.2
     - 73.1 / 74.4 / 63.2
     - 40.0
     - 0.618
     - 0.017
   * - ff_hot_high_rc, slow
     - 9.6 / 7.6
     - 79.0 / 65.7
     - 81.4 / 101.9 / 63.3
     - 37.3
     - 0.534
     - 0.014
   * - ss_cold_low_rc, fast
     - 42.6 / 33.4
     - 80.5 / 69.3
     - 62.9 / 71.8 / 65.1
     - 39.7
     - 0.662
     - 0.030
   * - ss_cold_low_rc, slow
     - 14.7 / 11.0
     - 76.4 / 64.8
     - 76.0 / 112.4 / 66.4
     - 36.6
     - 0.608
     - 0.017

Every margin is met, the lowest being the tracking loop's 61.9 degrees at
ff_hot_low_supply in the slow range, with the next stage's switch closed.
The loop gain stays 6 to 11 dB below the plan's 46 dB and the common-mode
to differential gain above its 0.01 V/V at every crossing, as at the
locked corners.

Open cases
----------

No row is missed at a crossing. The earlier circuit (commit c807ea3) missed
the function row in the fast range at ss_cold_typical_rc (148.6 mV) and
ss_cold_low_rc (199.4 mV), where its first-stage stack did not close; this
circuit gives 5.9 and 5.5 mV there.
