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
               | FGCM, FGREF    ^ VFG  ^ FGRST, INSEL             | A, B, Y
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
extracted netlist) with every other block as a schematic; the sfdr, step
and loop benches take it, and so do all the others. The corner figures come
from the sign-off run in CI of commit af4ec8a (`.ci/run` on a clean clone,
2026-12-24); the circuits have not changed since. Supply, power-down, the function
at tt, the range change at tt and the full-scale row come from `signoff sim`
runs of the same circuits, because that CI run had not finished them when
this table was written. The worst value is over the
five corners (tt, ss_cold, ss_hot, ff_cold, ff_hot) and both ranges where
the row asks for them.

| Row | Limit | tt | Worst | Status |
|---|---|---|---|---|
| SFDR, fast, bin 7 of 64 (extracted) | at least 60 dBc | 60.1 dBc | 26.6 dBc (ss_cold); 46.3 ss_hot, 62.2 ff_hot, 65.6 ff_cold | missed |
| Settling of a 1 V step to 0.1% (extracted) | at most 45 ns | 21.7 ns | 148.8 ns (ss_cold); 136.5 ss_hot, 24.3 ff_cold, 28.0 ff_hot | missed |
| Tracking-loop phase margin (extracted) | at least 55 deg | 68.1 deg | 63.9 deg (ff_hot, slow) | met |
| Common-mode loop phase margin (extracted) | at least 55 deg | 73.8 deg | 72.8 deg (ss_hot, slow, hold estimate) | met |
| Wake to a held output within 0.1% | at most 1000 ns | 2099 ns | 2999 ns (ss_cold); 598 ff_cold | missed |
| Offset, 30 samples in each range | 3 sigma at most 18 mV | 3 sigma 27.1 mV fast (sigma 9.0 mV) | | missed |
| Supply current, fast, 10 MHz | at most 2 mA | 1.57 mA | | met |
| Supply current, slow, 2 MHz | at most 0.5 mA | 0.495 mA | | met |
| Function at tt, fast | at most 20 mV | 7.3 mV | | met |
| Function, every corner, both ranges | at most 20 mV | 7.3 mV fast | 136 mV (ss_cold, fast); 52.9 ss_hot, 5.8 ff_cold, 3.2 ff_hot | missed |
| Power-down current (stretch) | under 2 uA | | 0.20 uA (ff_hot) | met |
| Samples marked valid by READY but more than 1 mV off | 0 | 15 | 22 (ss_hot); 0 ff_cold | missed |
| Step settled within its track phase | 1 | 1 | 0 (ss_cold) | missed |
| FAST changed while running | 0 samples | 4 | | missed |
| Full-scale levels with 4 mismatch samples, slow | at most 20 mV | 15.7 mV | | met |

The output common mode still limits the slow corners. At ss_cold it
collapses, because the first-stage stack does not close at 1.7 V with the
VFG level that the tails need. At tt it sits 60 to 110 mV below VCM after
READY, and the step bench's common-mode error at the end of track is 99 mV
at tt and 556 mV at ss_cold. The hold recovery is 7.6 to 14.3 ns over the
corners. The model and the sequencer's bench and flow are not built yet.
These items and every missed row are listed in `signoff/pending`. The
design failures record each attempt.

Each bench runs ngspice with one thread. The times below are wall times of
single runs in the CI run named above, with eight runs in parallel on eight
cores. The extracted core and the new common-mode path made every run two to
four times longer than in the first circuit's sign-off, and that CI run took
more than an hour (the 45-minute aim is missed).

| Bench | Runs | Time per run | Total |
|---|---|---|---|
| sfdr | 5 | 864 to 1146 s | 80 min |
| offset | 60 | up to 622 s | 224 min |
| wake | 5 | 386 to 468 s | 36 min |
| loop | 10 | 161 to 264 s | 34 min |
| step | 5 | 273 to 383 s | 27 min |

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
| `make sim` | runs the function bench at tt in the fast range through `signoff sim` |
| `make sim CORNER=ss MODE=slow BENCH=wake` | one bench at every corner of a process (or one named corner), in one range |
| `make test` | unit tests, the mapped sequencer, and `signoff run` on every configuration in `signoff/` |
| `make rtl` | synthesises the sequencer to sky130_fd_sc_hd and writes its transistor netlist |
| `make layout` | draws righolt_stage1 with Magic into `build/layout/righolt_stage1.gds` |
| `make layout-png` | draws the layout picture with KLayout (needs `PYTHON_EXE` or a python3 with the klayout module) |
| `make crossings` | each block's shortest bench at the crossings of the specification's ranges, outside CI, into `build/crossings/` |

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
