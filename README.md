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

Every figure below comes from the schematic (no layout is drawn yet) in one
`signoff run signoff/righolt.toml` of the circuits and benches of commit
83a3637, run on 2026-12-24. The worst value is over the five corners (tt,
ss_cold, ss_hot, ff_cold, ff_hot) and both ranges where the row asks for
them.

| Row | Limit | tt | Worst | Status |
|---|---|---|---|---|
| SFDR, fast, bin 7 of 64 | at least 60 dBc | 53.7 dBc | 25.8 dBc (ss_cold) | missed |
| Settling of a 1 V step to 0.1% | at most 45 ns | 120 ns | 149 ns (ss_cold) | missed |
| Tracking-loop phase margin | at least 55 deg | 67.7 deg | 56.3 deg (ff_hot, slow) | met |
| Wake to a held output within 0.1% | at most 1000 ns | 1399 ns | 2898 ns (ff_hot) | missed |
| Offset, 3 sigma of 30 samples | at most 18 mV | 20.4 mV fast, 15.7 mV slow | 20.4 mV (fast) | missed |
| Supply current, fast, 10 MHz | at most 2 mA | 1.10 mA | | met |
| Supply current, slow, 2 MHz | at most 0.5 mA | 0.44 mA | | met |
| Common-mode loop phase margin | at least 55 deg | 59.1 deg | 56.9 deg (ff_cold, slow) | met |
| Function at tt, fast | at most 20 mV | 7.4 mV | | met |
| Function, every corner, both ranges | at most 20 mV | 7.4 mV fast, 17.9 mV slow | 143 mV (ff_cold, fast) | missed |
| Power-down current (stretch) | under 2 uA | | 0.16 uA (ff_hot) | met |
| Samples marked valid by READY but more than 1 mV off | 0 | 7 | 21 (ff_hot) | missed |
| Step settled within its track phase | 1 | 1 | 0 (ss_cold, ss_hot) | missed |

The model, the sequencer's bench and flow, the drawn core and the planted
faults are not built yet. They and every missed row are listed in
`signoff/pending`, so the sign-off ends in SIGNOFF OPEN. The common-mode loop
limits settling, wake-up and the function at the fast corners. The design
review explains why and what is planned.

Each bench runs ngspice with one thread. The times below are wall times of
single runs in that sign-off run, with eight runs in parallel on eight cores.
The whole run took 22 minutes.

| Bench | Runs | Time per run | Total |
|---|---|---|---|
| func | 10 | 57 to 235 s | 25 min |
| sfdr | 5 | 252 to 299 s | 23 min |
| offset | 60 | 28 to 164 s | 89 min |
| wake | 5 | 104 to 121 s | 9 min |
| step | 5 | 82 to 102 s | 8 min |
| supply | 2 | 65 to 316 s | 6 min |
| loop | 10 | 26 to 38 s | 5 min |
| pd | 1 | 29 s | 0.5 min |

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
