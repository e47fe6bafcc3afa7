Wake-up sequencer
=================

The sequencer (``rtl/righolt_seq.sv``) releases the floating gates and
raises READY after power-down. It is clocked by CLKQ from the clock
generator, at most 10 MHz in the fast range and 2 MHz in the slow one, and
is mapped by Yosys to a small set of sky130_fd_sc_hd cells. PD clears every
register at once. After PD falls the release is synchronised, FGRST resets
the floating gates for the first counts, and OUTSEL, INSEL and READY follow
a thermometer count of CLKQ rising edges.

Ports
-----

======  =========  ==========================================================
Port    Direction  Function
======  =========  ==========================================================
clkq    in         sequencer clock
pd      in         power-down, asynchronous, clears every register
fast    in         range select, asynchronous, resynchronised inside
fgrst   out        floating-gate reset, high during PD and the first counts
outsel  out        output plates on the outputs (low ties them to VCM)
insel   out        input plates on the inputs (low ties them to VCM)
ready   out        fixed count of CLKQ edges, does not wait for the output
======  =========  ==========================================================

Registers
---------

=================  ======  ================================================
Register           Edge    Function
=================  ======  ================================================
release_sync[1:0]  rising  synchronises the release of PD
fast_sync[1:0]     rising  synchronises FAST
fast_stored        rising  the range that the present run uses
phase[5:0]         rising  thermometer count of the run
changed            rising  set by a rerun after a range change
outsel_late        falling delays OUTSEL by half a clock
=================  ======  ================================================

Outputs against the count
-------------------------

The count is the number of ones in ``phase``. It starts to fill at the
third rising edge after PD falls and is cleared by a rerun.

=====  =====  ===========================  =====  ===============  ======================
Count  FGRST  OUTSEL                       INSEL  READY            READY after a rerun
=====  =====  ===========================  =====  ===============  ======================
0      1      0                            0      0                0
1      0      1 from the next falling edge 0      0                0
2, 3   0      1                            1      0                0
4, 5   0      1                            1      1                0
6      0      1                            1      1                1
=====  =====  ===========================  =====  ===============  ======================

READY is also gated by FAST being equal to the stored range, so it drops
at once when FAST changes, without waiting for a clock.

Timing against CLKQ
-------------------

After a release, rising edges are counted from the first one after PD
falls. After a range change, they are counted from the first one after
FAST changes.

======  ==========================================  ====================================================
Output  After a release                             After a FAST change while running
======  ==========================================  ====================================================
FGRST   falls at rising edge 3                      rises at rising edge 3, falls at rising edge 4
OUTSEL  rises at the falling edge after edge 3      falls at rising edge 3, rises at the falling edge after edge 4
INSEL   rises at rising edge 4                      falls at rising edge 3, rises at rising edge 5
READY   rises at rising edge 6                      falls at once, rises at rising edge 9
======  ==========================================  ====================================================

A FAST change that reaches ``fast_sync[1]`` before FGRST has fallen, that
is one made before the first rising edge after the release, is taken into
the run without a rerun, and READY still rises at edge 6. A change made
later reruns the sequence. Note that PD falling within the flip-flops'
recovery time of a rising edge may or may not count that edge in silicon,
so the release timing can be one clock longer. The testbench and the RTL
count the first edge after PD falls.

Testbench
---------

``benches/seq_tb.sv`` drives the sequencer against a reference model that
keeps the run as an integer count, the range pipeline as three sampled
values and OUTSEL's half-clock delay as one flag. The model is compared
with the four outputs 5 ns after and 2 ns before every CLKQ edge and 5 ns
after every change of PD or FAST, and, on the RTL, the ``phase`` register
is compared with the model's count at the same times. Directed checks
compare each output with its expected level after the rising and the
falling edge that should move it, counted as in the timing table. The
seed is fixed (1862) and every loop is bounded by a count.

================================================================  =====
Case                                                              Runs
================================================================  =====
release at 40 phases of a 100 ns clock (every 2.5 ns), both ranges  80
PD pulses of 2 to 90 ns while READY is high                          12
PD asserted after edges 0 to 8, for part of a clock, 1 or 2 clocks   27
FAST changed while powered down and before the first edge             8
FAST changed after edges 1 to 5 of a run, at three offsets           15
FAST changed twice while READY is high, then a new release            8
random episodes with 100 or 500 ns clocks, FAST changes and pulses,
PD pulses and PD held for 1 to 3 clocks, 12 actions each            400
================================================================  =====

``benches/seq_reset_tb.sv`` is the reset test. It raises PD from unknown
with every register, CLKQ and FAST unknown, then holds PD while CLKQ and
FAST take random levels among 0, 1, x and z, and then asserts PD after 0
to 11 edges of a clean run with CLKQ and FAST made unknown at the same
time. Every check counts each unknown output and any output away from its
power-down level. PD rises from unknown at the start because the RTL's
reset acts on an edge, where the cells' acts on a level.

Both run on the RTL and on the mapped netlist ``build/rtl/righolt_seq.v``
with the kit's functional cell models (``-DFUNCTIONAL -DUNIT_DELAY=#1``),
through ``python3 -m righolt.seq_bench``, which is the command bench
``seq_bench`` (``make seq-bench``). The figures below come from
``signoff sim signoff/righolt.toml seq_bench -j 1 --out build/seq_bench``
at commit 64d7171.

==========================  =======  ========  ===============
Run                         Checks   Failures  Unknown outputs
==========================  =======  ========  ===============
testbench, RTL              196032   0
testbench, mapped cells      99366   0
reset test, RTL                149   0         0
reset test, mapped cells       149   0         0
==========================  =======  ========  ===============

With the planted fault ``ready_one_count_early`` applied in a clone of the
same commit, the testbench gave 2882 failures on the RTL and 2882 on the
mapped cells (``failures = 5764``). The benches are logic simulations with
unit delays, so they do not show races between cells inside one clock
edge.

One such race was read off the mapped netlist. At the rerun edge after a
range change, READY is held low by FAST differing from ``fast_stored``,
and that term falls one flip-flop and one XOR delay after the edge, while
the count term that takes over rises through ``changed`` or ``phase[5]``
and one more gate. If the first were faster, READY would pulse for about
a gate delay. The range bench's transistor waveforms (CI run of db58eaa,
extracted core, the earlier netlist writer with the same cells and nets)
show no such pulse: between the fall of READY at each FAST change and its
intended rise, READY stays below 34 mV at every corner, and the largest
bump at a rerun edge is 14 mV at tt.

Flow
----

``python3 -m righolt.seq_flow`` (the command bench ``seq_flow``, ``make
seq-flow``) runs the kit's stock OpenROAD flow on ``rtl/righolt_seq.sv``
with the configuration in ``rtl/flow/`` in a new folder under ``/tmp``,
which it removes after a clean run. The flow repairs both corners at once.
The routed design is then timed again in one OpenROAD session for each
corner, with only that corner's Liberty loaded, the flow's SPEF, propagated
clocks and a derate of 0.95 early and 1.05 late.

The SDC sets CLKQ to 100 ns with 0.2 ns of uncertainty, a buf_2 driver
and 0.5 ns transitions on the inputs, 0.1 pF on FGRST, OUTSEL and INSEL and
0.05 pF on READY, and 20 ns input and output delays. PD and FAST are
asynchronous to CLKQ and resynchronised inside, so paths from PD and from
FAST into the registers are false paths. The path from FAST through the
gates to READY keeps its budget.

The figures below come from ``NUM_CORES=2 signoff sim
signoff/righolt.toml seq_flow -j 1 --out build/seq_flow`` at commit
64d7171, on the routed layout with extracted parasitics.

======  ==========================  ===========  ==========
Corner  Liberty                     Setup slack  Hold slack
======  ==========================  ===========  ==========
slow    ss_100C_1v60                27.510 ns    1.308 ns
fast    ff_n40C_1v95                28.959 ns    0.343 ns
======  ==========================  ===========  ==========

Detailed routing left 0 violations. The slow Liberty lies below the
supply's 1.7 V and the fast one above its 1.9 V. The worst setup path is
OUTSEL from the falling edge through its output delay, and the worst hold
path at the fast corner is FAST through the gates to READY, with minimum
input and output delays of zero. The
flow took about 50 s on two cores.

Transistor netlist
------------------

The benches include ``build/rtl/righolt_seq.spice``, which ``rtl/spice.tcl``
writes with Yosys's ``write_spice`` from the mapped netlist. The script
declares every kit cell as a blackbox with the port order of the kit's
SPICE, adds VDD and VSS as the last two ports of ``righolt_seq``, connects
VPWR and VPB to VDD and VGND and VNB to VSS on every cell, and fails if
any cell pin is left open. It has the same cells, nets and ports in the
same order as the netlist of the earlier hand-written writer it replaced,
with port names in lower case and Yosys's own instance names. The function
bench gave ``error_mv`` of 2.617 in the fast range and 6.469 in the slow
range at tt with it (``signoff sim signoff/righolt.toml func --corner tt
-j 1 --out build/func_tt`` on the netlist of commit 64d7171, which signoff
reported as met on the schematic).
