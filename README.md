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
| READY | digital out | 1 once the held output is valid after release |

## Results

Figures marked extracted come from the drawn first stage (righolt_stage1's
extracted netlist) with every other block as a schematic; every bench of
the sign-off takes it. The figures come from the sign-off run in CI of
commit 89633e4 (`.ci/run` on a clean clone, 2026-12-25); the commits after
it change only `signoff/pending` and the documents. The worst value is over
the five corners (tt, ss_cold, ss_hot, ff_cold, ff_hot) and both ranges
where the row asks for them.

| Row | Limit | tt | Worst and other corners | Status |
|---|---|---|---|---|
| SFDR, fast, bin 7 of 64 (extracted) | at least 60 dBc | 60.6 dBc | 33.4 dBc (ss_cold); 50.4 ss_hot, 65.1 ff_cold, 62.0 ff_hot | missed |
| Settling of a 1 V step to 0.1% (extracted) | at most 45 ns | 37.9 ns | 54.3 ns (ss_hot); 47.3 ss_cold, 30.8 ff_cold, 35.0 ff_hot | missed |
| Tracking-loop phase margin (extracted) | at least 55 deg | | 63.8 deg (ff_hot, slow); 20 values up to 80.1 | met |
| Common-mode loop phase margin (extracted) | at least 55 deg | | 55.5 deg (ff_hot, slow); 30 values up to 113.3 | met |
| Wake to a held output within 0.1% (extracted) | at most 1000 ns | 1799 ns | 2899 ns (ss_cold); 2699 ss_hot, 598 ff_cold, 998 ff_hot | missed |
| Offset, 30 samples in each range (extracted) | 3 sigma at most 18 mV | fast: -29.4 to +25.5 mV (sigma 9.14); slow: -17.0 to +17.2 mV (sigma 5.70) | | missed (fast) |
| Supply current, fast, 10 MHz | at most 2 mA | 1.572 mA | | met |
| Supply current, slow, 2 MHz | at most 0.5 mA | 0.494 mA | | met |
| Function at tt, fast (extracted) | at most 20 mV | 3.1 mV | | met |
| Function, every corner, both ranges (extracted) | at most 20 mV | 3.1 fast, 3.7 slow | 180.9 mV (ss_cold, fast); 32.3 ss_hot fast; slow range 18.0 at worst | missed |
| Power-down current (stretch) | under 2 uA | | 0.198 uA (ff_hot) | met |
| Samples marked valid by READY but more than 1 mV off | 0 | 11 | 23 (ss_cold); 20 ss_hot, 0 ff_cold, 5 ff_hot | missed |
| Step settled within its track phase | 1 | 1 | 1 at every corner | met |
| FAST changed while running | 0 samples | 3 | 5 (ss_cold); 3 ss_hot, 0 ff_cold, 1 ff_hot | missed |
| Full-scale levels with 4 mismatch samples, slow | at most 20 mV | 15.9 mV | | met |

Other figures of the same run. The wake bench's common-mode error after
READY is 56 mV at tt, 15 and 60 mV at ff_cold and ff_hot, and 135 and
346 mV at ss_hot and ss_cold. The step bench's common-mode error at the end
of track is 63 mV at tt, 18 and 21 mV at ff, and 173 and 288 mV at the slow
corners; the hold recovery is 9.5 to 19.2 ns. HD3 is the largest spur at
every corner but ss_cold, where a spur at bin 29 sets it (HD2 -39.5 dBc,
HD3 -46.0 dBc there).

The output common mode still limits the slow corners. At ss_cold the
first-stage stack does not close at 1.7 V in the fast range. After READY
the common mode starts from the wake-up tie's level and the slow path takes
microseconds to bring it to VCM. The model and the sequencer's bench and
flow are not built yet. These items and every missed row are listed in
`signoff/pending`, and the design failures record each attempt.

Each bench runs ngspice with one thread. The times below are wall times of
single runs in the CI run named above (from each run's deck to its output),
with eight runs in parallel on eight cores. The whole `.ci/run` took 53
minutes and 390 CPU minutes, against the 45-minute aim (missed). The slow
range's benches step at most 1 ns since commit d57863c, which cut their
runs about threefold.

| Bench | Runs | Time per run | Total |
|---|---|---|---|
| sfdr | 5 | 875 to 1029 s | 78 min |
| offset | 60 | 96 to 171 s | 139 min |
| wake | 5 | 381 to 497 s | 36 min |
| func | 10 | 178 to 265 s | 34 min |
| range | 5 | 267 to 385 s | 27 min |
| step | 5 | 274 to 318 s | 25 min |
| fullscale | 4 | 86 to 137 s | 8 min |

The loop, supply and power-down runs print their figures from ngspice and
write no waveform, so their times are not in this table.

## Tools and commands

The project needs the sign-off command `signoff`, which is installed on the
development machines and in CI. It judges every row of the specification on
the project's benches. Only a last line of `SIGNOFF PASS` is signed off;
`SIGNOFF OPEN` means that every failing item is on the open list in
`signoff/pending`. It also needs ngspice 45, Yosys with `read_slang`, Magic, the
sky130A kit under `$PDK_ROOT`, GNU make and Python 3.11. `make` installs the
pinned Python packages into `build/venv` by itself.

| Command | What it does |
|---|---|
| `make sim` | draws the first stage and runs the function bench at tt in the fast range through `signoff sim` (on a fresh clone this is the first command) |
| `make sim CORNER=ss MODE=slow BENCH=wake` | one bench at every corner of a process (or one named corner), in one range |
| `make test` | unit tests, the mapped sequencer, and `signoff run` on every configuration in `signoff/` |
| `make rtl` | synthesises the sequencer to sky130_fd_sc_hd and writes its transistor netlist |
| `make layout` | draws righolt_stage1 with Magic into `build/layout/righolt_stage1.gds` |
| `make layout-png` | draws the layout picture with KLayout (needs `PYTHON_EXE` or a python3 with the klayout module) |
| `make crossings` | each block's shortest bench (stack, switch, loop, func, pd) at the crossings of the specification's ranges, outside CI, into `build/crossings/` |

CI runs `.ci/run`, which calls `make test` and prints `signoff/pending`.

## Layout of the repository

| Folder | Contents |
|---|---|
| `circuits/` | one SPICE subcircuit per block, and the top `righolt.spice` |
| `layout/` | the Magic Tcl script that draws righolt_stage1, and the picture script |
| `rtl/` | the wake-up sequencer in SystemVerilog and its Yosys script |
| `scripts/` | the generator of the sequencer's transistor netlist |
| `benches/` | ngspice decks, one per bench, and the bench fixture |
| `righolt/` | measurement code that the benches' post steps call |
| `signoff/` | the sign-off configuration, its locked limits and the open list |
| `doc/` | design review, design failures, changes to the plan, layout and crossings notes |
| `tests/` | unit tests, with their inputs in `tests/cases` and `tests/fixtures`, and the planted-fault patches in `tests/faults` |
