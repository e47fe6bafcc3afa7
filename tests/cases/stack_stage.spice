* stage for the stack tests
.subckt righolt_stage1 FG1P FG1N FG2P FG2N VBN FAST A B Y VDD VSS
X0 s1p FG1P A VSS sky130_fd_pr__nfet_01v8 w=12 l=1
X1 VSS VBN s1p VSS sky130_fd_pr__nfet_01v8 w=12 l=2
X2 VDD Y A VDD sky130_fd_pr__pfet_01v8 w=15 l=0.5
X3 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=2
X4 B FG1N s1n VSS sky130_fd_pr__nfet_01v8
+ w=12 l=1
X5 RS1A FAST RS1B VSS sky130_fd_pr__nfet_01v8 w=20 l=0.15
X6 S1P S1N VSS sky130_fd_pr__res_high_po w=1.41 l=4.5
.ends righolt_stage1
