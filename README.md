# righolt

Righolt is a fully differential track-and-hold for the front of a 10-bit
converter, in SKY130 at 1.8 V. It is a clocked two-stage differential
difference amplifier in unity feedback. Every input gate is a floating gate
driven through a MIM divider, and the class AB drive of the output stage comes
from resistive local common-mode feedback: res_high_po resistors from the first
stage's outputs A and B to the gate node Y of a diode-connected pfet pair. The
output follows the input while CLK is high and is held on the Miller
capacitors while CLK is low. A pin selects a fast range (10 MHz clock) and a
slow one (2 MHz). A wake-up sequencer in standard cells releases the floating
gates and raises READY after power-down.

```
            INP INN   OUTP OUTN  VCM
               |  |     |  |      |
           +---v--v-----v--v------v---+  FG1P/N, FG2P/N  +------------------+
           |      righolt_fgate       |----------------->|  righolt_stage1  |
           | MIM dividers, pseudo-R,  |                  | M1-M4, R to Y,   |
           | reset and plate switches |                  | M5/M6 on Y, drawn|
           +--------------------------+                  +--------+---------+
               | FGCM, FGREF    ^ VFG  ^ FGRST, OUTSEL, INSEL     | A, B, Y
           +---v-----------+    |      |                 +--------v---------+
           | righolt_cmfb  |---CMC------------------------> righolt_stage2  |--> OUTP, OUTN
           +---------------+    |      |                 | switches, M7-M10,|
                                |      |                 | Cc, Rc           |
 IBIAS FAST PD                  |      |                 +--------^---------+
   |    |   |                   |      |                          | PHI, PHINO
 +-v----v---v---+  VBN, VFG     |  +---+---------+  CLKQ  +-------+--------+
 | righolt_bias |---------------+  | righolt_seq |<-------| righolt_clkgen |<-- CLK, PD
 +--------------+                  +-------------+        +-------+--------+
                                     ^ PD, FAST   | READY         | HOLD
```

## Pins

| Pin | Type | Function |
|---|---|---|
| VDD, VSS | supply | 1.7 to 1.9 V |
| INP, INN | analog in | 1.6 Vpp differential full scale, common mode 0.9 V |
| OUTP, OUTN | analog out | held output, common mode 0.9 V, each loaded by the next stage's switch and 2 pF |
| VCM | analog in | output common-mode reference, 0.9 V |
| IBIAS | analog in | 10 uA sunk into the IP |
| CLK | digital in | high tracks, low holds |
| FAST | digital in | 1 selects the fast range |
| PD | digital in | 1 powers down; must be 1 while VDD ramps |
| HOLD | digital out | hold phase for the next stage, at most 100 fF of load |
| READY | digital out | rises on a fixed count of clock edges (the sixth rising CLK edge after PD falls, the ninth after FAST changes) and does not wait for the held output |

## Results

Figures marked extracted come from the drawn first stage (righolt_stage1's
extracted netlist) with every other block as a schematic; every bench of
the sign-off takes it. The figures come from the sign-off run in CI of
commit 3158f9c (`.ci/run` on a clean clone with an empty HOME,
2026-12-26), and the CI run of e33e8ca, which adds the model table and
documents, gave the same values. The worst value is over the five corners (tt, ss_cold,
ss_hot, ff_cold, ff_hot) and both ranges where the row asks for them. Model
figures come from the behavioural model (doc/model.rst), built at each
corner from fresh block simulations.

The datasheet (`doc/datasheet.md`, `make datasheet`, here from the sign-off
run of e33e8ca and its own runs on 0bd6c26) gives every corner and range
with its margin and the source of each figure.

| Row | Limit | tt | Worst and other corners | Status |
|---|---|---|---|---|
| SFDR, fast, bin 7 of 64 (extracted) | at least 60 dBc | 64.6 dBc | 58.8 dBc (ss_cold); 63.4 ss_hot, 64.4 ff_cold, 65.8 ff_hot | missed |
| Settling of the rising 1 V step (-0.5 to +0.5 V) from PHI's rise to within 1 mV (0.1% of 1 V) of the held value (extracted) | at most 45 ns | 23.5 ns | 36.6 ns (ss_hot); 34.0 ss_cold, 18.9 ff_cold, 19.5 ff_hot | met |
| Tracking-loop phase margin (extracted) | at least 55 deg | 62.7 deg | 60.9 deg (ff_hot, slow); 20 values up to 86.6 | met |
| Common-mode loop phase margin (extracted) | at least 55 deg | 64.2 deg | 57.0 deg (ff_cold, fast, switch open); 30 values up to 109.5 | met |
| Wake to a held output within 1 mV (0.1% of 1 V) of the settled held value, +0.5 V input (extracted) | at most 1000 ns | 598.6 ns | 598.7 ns (ss_cold, ss_hot); 598.4 ff_cold, 598.5 ff_hot | met |
| Wake after 40 clocks of power-down, +0.5 V input (extracted, the wake bench's second release) | at most 1000 ns | 598.6 ns | 598.7 ns (ss_cold, ss_hot); 598.4 to 598.5 elsewhere | met |
| Offset, 30 samples in each range (extracted) | 3 sigma at most 18 mV | fast: -37.4 to +49.6 mV (sigma 14.5); slow: -27.1 to +36.4 mV (sigma 10.6) | | missed |
| Supply current, fast, 10 MHz | at most 2 mA | 1.240 mA | | met |
| Supply current, slow, 2 MHz | at most 0.5 mA | 0.291 mA | | met |
| Function at tt, fast (extracted) | at most 20 mV | 2.8 mV | | met |
| Function, every corner, both ranges (extracted) | at most 20 mV | 2.8 fast, 6.3 slow | 8.0 mV (ff_hot, slow) | met |
| Power-down current (stretch) | under 2 uA | | 0.200 uA (ff_hot) | met |
| First-stage stack margin over VDSAT (extracted) | at least 50 mV | 102.5 mV fast | 71.1 mV (ff_hot, fast); 10 values up to 237.2 | met |
| Plate switch Ron C (schematic) | at most 0.1 ns | 0.040 ns | 0.089 ns (ss_cold) | met |
| Samples marked valid by READY but more than 1 mV off, +0.5 V input | 0 | 0 | 0 at every corner, after both releases | met |
| Step settled within its track phase | 1 | 1 | 1 at every corner | met |
| FAST changed while running, samples marked valid by READY but more than 1 mV off, +0.5 V input, 10 MHz clock | 0 samples | 0 | 0 at every corner | met |
| Full-scale levels with 4 mismatch samples, slow | at most 20 mV | 22.7 to 26.1 mV | | missed |
| Model SFDR against the transistors, fast, bin 7 (model) | at most 3 dB | 0.44 dB (model 64.1, transistors 64.6 dBc) | | met |
| Integrated output noise (model estimate from .noise, stretch) | under 150 uV | 1134 uV | 1232 uV (ff_hot); 1020 to 1232 | missed |
| Sequencer testbench, failed checks (RTL and mapped cells) | 0 | 0 | | met |
| Sequencer reset test, unknown outputs (RTL and mapped cells) | 0 | 0 | | met |
| Sequencer setup slack, routed, slow and fast Liberty, 5% derate | at least 0 | 27.51 ns | | met |
| Sequencer hold slack, routed, slow and fast Liberty, 5% derate | at least 0 | 0.343 ns (fast Liberty) | | met |
| Sequencer detailed-route violations | 0 | 0 | | met |

A falling step, which the step bench does not run, settles more slowly at
the hot corners and comes close to the 45 ns limit with ss devices at
1.9 V and 85 C. No run here gives its figure.

The wake figure is the end of the first hold phase that READY marks and
after which every held sample stays within 1 mV of the settled value, so
it never comes before READY. With +0.5 V it is the first sample that READY
marks, at every corner. With a full-scale input READY marks held samples
more than 1 mV off at ss_cold, after the first release and after FAST is
lowered with the clock at 2 MHz and raised again with it at 10 MHz, and
with ff devices at 1.7 V and 85 C. This error follows the output common
mode after READY (below) and grows with the input level. At ss_cold with a
full-scale input the held output also enters the 1 mV band only after
READY, so the wake time there is longer than the wake rows give. Only the
fullscale bench wakes the IP with a full-scale input, in the slow range
and against 20 mV, so no run here gives these cases a figure.

The wake bench's post step refuses a record whose held output still moves
by more than 0.1 mV over the last ten ready samples of either release, so
a wake figure is never read against an output that still creeps. Other
figures of the same run: the wake bench's common-mode error after READY is
28 mV at ss_cold, 45 mV at ss_hot, 53 mV at tt, 50 mV at ff_cold and 61 mV
at ff_hot (the same after the second release), and 69 to 97 mV on edge 4.
The step bench's common-mode error at the end of track is 0.7 to 34.6 mV
and its hold recovery 15.6 to 22.9 ns. HD3 sets the SFDR at every corner.
The loop bench gives a loop gain T0 of 36.2 to 40.6 dB and CMC at 0.52 to
0.69 V in track and hold.

The common-mode control has no low-frequency boost, its slow path runs
eight times its current in track phases, and the output sinks' gates sit
on VBN (doc/architecture_changes.rst). This met settling and the wake rows
at every corner and raised the SFDR at ss_cold by 2 dB. The output common
mode still starts each wake-up 0.2 V low, because the wake-up tie holds the
outputs at CMC, so after READY it is 28 to 61 mV off VCM, against the
plan's 20 mV (design failures, Common mode at the wake-up). The offset is
worse than in the drawn circuit before the rebias (sigma 9.14 and
5.70 mV), because the load pair runs at a higher gm/I with half the area
and carries the fast path's current as well, and the full-scale row is
missed with it. Every missed row is listed in `signoff/pending`, and the
design failures record each attempt.

## CI time

The CI run of e33e8ca passed (exit 0) in 20 minutes 40 s of wall time and
140.4 CPU minutes (user and system, children included) on this machine's
eight cores, with nothing else running; `.ci/run` prints both at its end.
The run of 3158f9c took 26 minutes 24 s and 156.8 CPU minutes while a
`make model` of four parallel runs shared the machine.
`signoff/righolt_core.toml` was signed off (DRC, LVS, extraction, the
phase margin and the layout fault) and `signoff/righolt.toml` was open on
the listed rows, its three planted faults caught; its spec rows took
1109 s of wall time and its faults 48 s.

Each bench runs ngspice with one thread. `.ci/run` logs the CPU time of
every ngspice run that it starts and prints it by bench; the table gives
that log of the run of e33e8ca. The benches whose logic only releases the
circuit (offset, fullscale, sfdr, step, func) run the sequencer's RTL in
Icarus through `d_cosim`, with the flip-flops and gates that drive FGRST,
OUTSEL and INSEL kept as transistors (`benches/seq_rtl.spice`); the wake,
range, supply and pd decks keep the mapped cells. The model bench's 26
runs are its block decks and its sfdr record at each corner.

| Bench | Runs | CPU per run | CPU total |
|---|---|---|---|
| offset | 60 | 31 s | 30.7 min |
| sfdr | 5 | 229 s | 19.1 min |
| model | 26 | 41 s | 17.8 min |
| wake (both releases) | 5 | 206 s | 17.2 min |
| range | 5 | 200 s | 16.6 min |
| func | 10 | 50 s | 8.3 min |
| step | 5 | 70 s | 5.8 min |
| supply | 2 | 141 s | 4.7 min |
| loop | 10 | 26 s | 4.3 min |
| loop, righolt_core | 10 | 25 s | 4.2 min |
| fullscale | 4 | 28 s | 1.9 min |
| pd | 1 | 56 s | 0.9 min |
| planted faults (func, stack) | 21 | | 0.9 min |
| stack | 20 | 1 s | 0.2 min |
| switch | 5 | under 1 s | 0.0 min |
| all ngspice runs | 189 | | 132.7 min |

The rest of the CPU time is the build, the sequencer's flow in OpenROAD,
the unit tests and Icarus.

## Tools and commands

The project needs the sign-off command `signoff`, which is installed on the
development machines and in CI. It judges every row of the specification on
the project's benches. Only a last line of `SIGNOFF PASS` is signed off;
`SIGNOFF OPEN` means that every failing item is on the open list in
`signoff/pending`. It also needs ngspice 45, Yosys with `read_slang`, Magic,
Netgen, Icarus Verilog, OpenROAD with OpenROAD-flow-scripts under `$FLOW_HOME`
(sky130hd platform), KLayout, the sky130A kit under `$PDK_ROOT`, GNU make and
Python 3.11. `make` installs the pinned Python packages into `build/venv` by
itself, and `make setup` does only that. The behavioural model then answers
from the committed parameter table:

```
make setup
build/venv/bin/python -m righolt.model --mode fast --corner tt --fin 1.09375e6
```

It prints the SFDR at that input frequency for a 64-sample record, the
harmonics, the gain error, the pedestal and the integrated output noise,
which is an estimate from `.noise` because ngspice has no periodic noise
analysis. `--amplitude` and `--points` set the level and the record length
(doc/model.rst).

| Command | What it does |
|---|---|
| `make sim` | draws the first stage and runs the function bench at tt in the fast range through `signoff sim` (on a fresh clone this is the first command) |
| `make sim CORNER=ss MODE=slow BENCH=wake` | one bench at every corner of a process (or one named corner), in one range |
| `make test` | unit tests, the mapped sequencer, and `signoff run` on every configuration in `signoff/` |
| `make rtl` | synthesises the sequencer to sky130_fd_sc_hd and writes its transistor netlist, and compiles its RTL for the `d_cosim` benches (`build/rtl/righolt_seq.vvp`) |
| `make layout` | draws righolt_stage1 with Magic into `build/layout/righolt_stage1.gds` |
| `make layout-png` | draws the layout picture with KLayout (needs `PYTHON_EXE` or a python3 with the klayout module) |
| `make crossings` | each block's shortest bench (stack, switch, loop, func, pd) at the crossings of the specification's ranges, outside CI, into `build/crossings/` |
| `make seq-bench` | the sequencer's self-checking testbench and reset test in Icarus, on the RTL and on the mapped cells |
| `make seq-flow` | the sequencer through the stock OpenROAD flow in a folder under `/tmp`, timed at the slow and fast corners |
| `make datasheet` | writes `doc/datasheet.md` and its plots from the last sign-off run (`RUN=` names another), the model and its own droop and loop-gain runs, outside CI |
| `make model` | characterises the blocks at every corner and range into `righolt/model_table.toml`, the behavioural model's parameters (doc/model.rst) |

CI runs `.ci/run`, which calls `make test`, prints each bench's CPU time and `signoff/pending`, and ends with its own wall and CPU time.

## Layout of the repository

| Folder | Contents |
|---|---|
| `circuits/` | one SPICE subcircuit per block, and the top `righolt.spice` |
| `layout/` | the Magic Tcl script that draws righolt_stage1, and the picture script |
| `rtl/` | the wake-up sequencer in SystemVerilog, its Yosys scripts and its OpenROAD flow configuration |
| `scripts/` | the generators of the crossings' and the datasheet's scratch configurations, and the datasheet generator |
| `benches/` | ngspice decks, one per bench, the bench fixture, and the sequencer's Icarus testbenches |
| `righolt/` | measurement code that the benches' post steps call, the behavioural model, its characterisation and parameter table, and the sequencer's bench and flow scripts |
| `signoff/` | the sign-off configuration, its locked limits and the open list |
| `doc/` | the datasheet and its plots, design review, design failures, changes to the plan, the model, the sequencer, layout and crossings notes |
| `tests/` | unit tests, with their inputs in `tests/cases` and `tests/fixtures`, and the planted-fault patches in `tests/faults` |
