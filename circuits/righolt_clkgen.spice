* No pfet is shorter than 0.18 um, because at 0.15 um it leaks about 40 times more at ff 85 C
* and the power-down current must stay at leakage level.

.subckt righolt_clkgen_inv a y vdd vss
* minimum width
Xn y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* twice the nfet
Xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends righolt_clkgen_inv

.subckt righolt_clkgen_nand a b y vdd vss
* 0.84 each for the two-high stack
Xna y a stack vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xnb stack b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* one per input, as wide as the inverter pfet
Xpa y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xpb y b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends righolt_clkgen_nand

.subckt righolt_clkgen_nor a b y vdd vss
* minimum width
Xna y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xnb y b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* 1.3 each for the two-high stack
Xpa y a stack vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.18 ad=0.377 as=0.377 pd=3.18 ps=3.18
Xpb stack b vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.18 ad=0.377 as=0.377 pd=3.18 ps=3.18
.ends righolt_clkgen_nor

.subckt righolt_clkgen_slow a y vdd vss
* long channel sets the non-overlap delay
Xn y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* long channel, same width as the nfet
Xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends righolt_clkgen_slow

.subckt righolt_clkgen_pass a y vdd vss
* always on, delay matches the predriver
Xn y vdd a vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
Xp y vss a vdd sky130_fd_pr__pfet_01v8 w=0.65 l=0.18 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
.ends righolt_clkgen_pass

.subckt righolt_clkgen_predrive a y vdd vss
* drives one output driver
Xn y a vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
* twice the nfet
Xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.18 ad=0.377 as=0.377 pd=3.18 ps=3.18
.ends righolt_clkgen_predrive

.subckt righolt_clkgen_drive a y vdd vss
* 40 fF load at 0.2 ns
Xn y a vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
* 40 fF load at 0.2 ns
Xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=3.5 l=0.18 ad=1.015 as=1.015 pd=7.58 ps=7.58
.ends righolt_clkgen_drive

.subckt righolt_clkgen_hold_nand a b y vdd vss
* 1.3 each to drive the HOLD driver
Xna y a stack vss sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
Xnb stack b vss vss sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
* 1.3 each to drive the HOLD driver
Xpa y a vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.18 ad=0.377 as=0.377 pd=3.18 ps=3.18
Xpb y b vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.18 ad=0.377 as=0.377 pd=3.18 ps=3.18
.ends righolt_clkgen_hold_nand

.subckt righolt_clkgen_hold_drive a y vdd vss
* 100 fF load at 0.2 ns
Xn y a vss vss sky130_fd_pr__nfet_01v8 w=3.5 l=0.15 ad=1.015 as=1.015 pd=7.58 ps=7.58
* 100 fF load at 0.2 ns
Xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.18 ad=2.32 as=2.32 pd=16.58 ps=16.58
.ends righolt_clkgen_hold_drive

.subckt righolt_clkgen_clkq_drive a y vdd vss
* 20 fF of flip-flop clock pins
Xn y a vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* 20 fF of flip-flop clock pins
Xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.18 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
.ends righolt_clkgen_clkq_drive

.subckt righolt_clkgen CLK PD PHI PHIB PHINO PHINOB HOLD CLKQ VDD VSS

* clock gating
Xpd_inv PD pd_b VDD VSS righolt_clkgen_inv
Xclock_nand CLK pd_b clock_b VDD VSS righolt_clkgen_nand
Xclock_inv clock_b clock VDD VSS righolt_clkgen_inv
Xclkq_drive clock_b CLKQ VDD VSS righolt_clkgen_clkq_drive

* power-down release
* HOLD and the PHI feedback see PD late, so the clock gating settles first and leaves no glitch on wake-up.
Xpd_slow1 pd_b pd_delay VDD VSS righolt_clkgen_slow
Xpd_slow2 pd_delay pd_late VDD VSS righolt_clkgen_slow

* track phase
* PHI rises only after the HOLD pin itself has fallen, so the next stage has opened its own switch.
Xtrack_nand clock hold_low track_set_b VDD VSS righolt_clkgen_nand
Xtrack_inv track_set_b track VDD VSS righolt_clkgen_inv
Xtrack_pre track track_b VDD VSS righolt_clkgen_predrive
Xtrack_pass track track_pass VDD VSS righolt_clkgen_pass
Xphi_drive track_b PHI VDD VSS righolt_clkgen_drive
Xphib_drive track_pass PHIB VDD VSS righolt_clkgen_drive

* hold phase
Xhold_nand clock_b phi_low hold_set_b VDD VSS righolt_clkgen_nand
Xhold_inv hold_set_b hold_phase VDD VSS righolt_clkgen_inv
Xhold_pre hold_phase hold_phase_b VDD VSS righolt_clkgen_predrive
Xhold_pass hold_phase hold_pass VDD VSS righolt_clkgen_pass
Xphino_drive hold_phase_b PHINO VDD VSS righolt_clkgen_drive
Xphinob_drive hold_pass PHINOB VDD VSS righolt_clkgen_drive
Xhold_gate hold_phase pd_late hold_gate_b VDD VSS righolt_clkgen_hold_nand
* HOLD is designed for at most 100 fF of load.
Xhold_drive hold_gate_b HOLD VDD VSS righolt_clkgen_hold_drive

* non-overlap feedback
Xhold_sense HOLD pd_delay hold_sense VDD VSS righolt_clkgen_nor
Xhold_slow1 hold_sense hold_delay VDD VSS righolt_clkgen_slow
Xhold_slow2 hold_delay hold_low VDD VSS righolt_clkgen_slow
Xphi_sense PHI phi_sense VDD VSS righolt_clkgen_inv
Xphi_slow1 phi_sense phi_delay VDD VSS righolt_clkgen_slow
Xphi_slow2 phi_delay phi_low VDD VSS righolt_clkgen_slow

* wire estimates, dropped once the cell is drawn
Cw_PHI PHI VSS 3f
Cw_PHIB PHIB VSS 3f
Cw_PHINO PHINO VSS 3f
Cw_PHINOB PHINOB VSS 3f
Cw_HOLD HOLD VSS 3f
Cw_CLKQ CLKQ VSS 3f
.ends righolt_clkgen
