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
           | reset and plate switches |                  | M5/M6 on Y       |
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

RESULTS_TABLE

## Tools and commands

The project needs the sign-off command `signoff`, which is installed on the
development machines and in CI. It judges every row of the specification on
the project's benches. Only a last line of `SIGNOFF PASS` is signed off;
`SIGNOFF OPEN` means that every failing item is on the open list in
`signoff/pending`. It also needs ngspice 45, Yosys with `read_slang`, the
sky130A kit under `$PDK_ROOT`, GNU make and Python 3.11. `make` installs the
pinned Python packages into `build/venv` by itself.

| Command | What it does |
|---|---|
| `make sim` | runs the function bench at tt in the fast range through `signoff sim` |
| `make sim CORNER=ss MODE=slow BENCH=wake` | one bench at every corner of a process (or one named corner), in one range |
| `make test` | unit tests, the mapped sequencer, and `signoff run` on every configuration in `signoff/` |
| `make rtl` | synthesises the sequencer to sky130_fd_sc_hd and writes its transistor netlist |

CI runs `.ci/run`, which calls `make test` and prints `signoff/pending`.

## Layout of the repository

| Folder | Contents |
|---|---|
| `circuits/` | one SPICE subcircuit per block, and the top `righolt.spice` |
| `rtl/` | the wake-up sequencer in SystemVerilog and its Yosys script |
| `scripts/` | the generator of the sequencer's transistor netlist |
| `benches/` | ngspice decks, one per bench, and the bench fixture |
| `righolt/` | measurement code that the benches' post steps call |
| `signoff/` | the sign-off configuration, its locked limits and the open list |
| `doc/` | design review, design failures and changes to the plan |
| `tests/` | unit tests, with their inputs in `tests/cases` and `tests/fixtures` |
