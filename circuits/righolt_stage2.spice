* righolt_stage2
.subckt righolt_stage2 A B Y PHI PHINO OUTSEL CMC VBN OUTP OUTN VDD VSS

* while OUTSEL is low both switch pairs stay closed, so A, B, Y, GP and GN
* sit together on the load diodes until the plates on the outputs return
Xpbp PHIB PHI VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xpbn PHIB PHI VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
Xtep TRK PHIB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xtes TRK OUTSEL VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xten TRK PHIB TN VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xtem TN OUTSEL VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xnbp PHINOB PHINO VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xnbn PHINOB PHINO VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
Xhep HLD PHINOB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xhes HLD OUTSEL VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xhen HLD PHINOB HN VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xhem HN OUTSEL VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* track switches; A sits near 0.6 V, so an nfet alone suffices
Xs1 A TRK GP VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xs2 B TRK GN VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* hold switches tie A and B to Y
Xs3 A HLD Y VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xs4 B HLD Y VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* output pfets, short L; their current follows the VSG of the load pair
Xm7 OUTP GP VDD VDD sky130_fd_pr__pfet_01v8 w=110 l=0.5 ad=31.9 as=31.9 pd=220.58 ps=220.58
Xm8 OUTN GN VDD VDD sky130_fd_pr__pfet_01v8 w=110 l=0.5 ad=31.9 as=31.9 pd=220.58 ps=220.58

* sinks: mirrors of VBN sized near the pfets' current at tt, whose gates
* follow GP through Cb for the first few ns of a slew (Rb Cb about 6 ns),
* so both output edges are boosted; in hold Rb is cut and the gates float,
* so Cb no longer loads GP and each sink helps its pfet recover from the
* next stage's charge
Xm9b OUTP G9P VSS VSS sky130_fd_pr__nfet_01v8 w=75 l=1 ad=21.75 as=21.75 pd=150.58 ps=150.58
Xcbp GP G9P sky130_fd_pr__cap_mim_m3_1 w=22 l=22
Xrbp VBN RBP VSS sky130_fd_pr__res_high_po w=0.35 l=4
Xsbp RBP TRK G9P VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xm10b OUTN G10N VSS VSS sky130_fd_pr__nfet_01v8 w=75 l=1 ad=21.75 as=21.75 pd=150.58 ps=150.58
Xcbn GN G10N sky130_fd_pr__cap_mim_m3_1 w=22 l=22
Xrbn VBN RBN VSS sky130_fd_pr__res_high_po w=0.35 l=4
Xsbn RBN TRK G10N VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* slow common-mode trim on CMC; small, so the slow loop crosses well below
* the fast one and stays damped in hold, where only it acts
Xm9a OUTP CMC VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xm10a OUTN CMC VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* 5 pF from Y to VDD damps the common-mode resonance between Y and the
* Miller-multiplied outputs (2.5 MHz, +10 dB without it)
Xcy Y VDD sky130_fd_pr__cap_mim_m3_1 w=49.3 l=49.3

* Miller compensation, 0.43 pF for about 60 MHz with k of 0.25
Xrcp GP CP VSS sky130_fd_pr__res_high_po w=1.41 l=1
Xccp CP OUTP sky130_fd_pr__cap_mim_m3_1 w=14.5 l=14.5
Xrcn GN CN VSS sky130_fd_pr__res_high_po w=1.41 l=1
Xccn CN OUTN sky130_fd_pr__cap_mim_m3_1 w=14.5 l=14.5

* estimated wiring
Cw_gp GP VSS 5f
Cw_gn GN VSS 5f
Cw_outp OUTP VSS 20f
Cw_outn OUTN VSS 20f
Cw_cp CP VSS 20f
Cw_cn CN VSS 20f
Cw_g9p G9P VSS 5f
Cw_g10n G10N VSS 5f
.ends righolt_stage2
