* righolt_stage1
.subckt righolt_stage1 FG1P FG1N FG2P FG2N VBN A B Y VDD VSS

* input pair, 120 uA each at about 0.25 V overdrive; WL 48 for offset
Xm1 A FG1P S1 VSS sky130_fd_pr__nfet_01v8 w=24 l=2 ad=6.96 as=6.96 pd=48.58 ps=48.58
Xm2 B FG1N S1 VSS sky130_fd_pr__nfet_01v8 w=24 l=2 ad=6.96 as=6.96 pd=48.58 ps=48.58
Xt1 S1 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=48 l=1 ad=13.92 as=13.92 pd=96.58 ps=96.58

* feedback pair, same as the input pair
Xm3 A FG2P S2 VSS sky130_fd_pr__nfet_01v8 w=24 l=2 ad=6.96 as=6.96 pd=48.58 ps=48.58
Xm4 B FG2N S2 VSS sky130_fd_pr__nfet_01v8 w=24 l=2 ad=6.96 as=6.96 pd=48.58 ps=48.58
Xt2 S2 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=48 l=1 ad=13.92 as=13.92 pd=96.58 ps=96.58

* local common-mode feedback, about 40 kohm each
Xra A Y VSS sky130_fd_pr__res_high_po w=0.35 l=36
Xrb B Y VSS sky130_fd_pr__res_high_po w=0.35 l=36

* load pair, 504 um2 each for offset, low overdrive for headroom
Xm5 A Y VDD VDD sky130_fd_pr__pfet_01v8 w=360 l=1.4 ad=104.4 as=104.4 pd=720.58 ps=720.58
Xm6 B Y VDD VDD sky130_fd_pr__pfet_01v8 w=360 l=1.4 ad=104.4 as=104.4 pd=720.58 ps=720.58

* 5 pF from Y to VDD damps the common-mode resonance between Y and the
* Miller-multiplied outputs (2.5 MHz, +10 dB without it)
Xcy Y VDD sky130_fd_pr__cap_mim_m3_1 w=49.3 l=49.3

* estimated wiring
Cw_a A VSS 10f
Cw_b B VSS 10f
Cw_y Y VSS 10f
Cw_s1 S1 VSS 5f
Cw_s2 S2 VSS 5f
.ends righolt_stage1
