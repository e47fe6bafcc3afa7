* righolt_cmfb
.subckt righolt_cmfb FGCM FGREF VBN FAST OUTSEL OUTP OUTN A B CMC VDD VSS

* fast path into the first stage

* a rising output common mode steers tail current away from the FGREF side,
* so less is pulled from A and B; each half is 50 um2 because their
* mismatch enters the differential offset
Xfc VDD FGCM SF VSS sky130_fd_pr__nfet_01v8 w=100 l=1 ad=29 as=29 pd=200.58 ps=200.58
Xfa A FGREF SF VSS sky130_fd_pr__nfet_01v8 w=50 l=1 ad=14.5 as=14.5 pd=100.58 ps=100.58
Xfb B FGREF SF VSS sky130_fd_pr__nfet_01v8 w=50 l=1 ad=14.5 as=14.5 pd=100.58 ps=100.58

* tail: 27 uA in both ranges and 190 uA more in the fast range, so the
* slow range, which needs a crossover near fu/8 only, pays little for it
Xta SF VBN VSS VSS sky130_fd_pr__nfet_01v8 w=5.5 l=1 ad=1.6 as=1.6 pd=11.58 ps=11.58
Xtb TB VBN VSS VSS sky130_fd_pr__nfet_01v8 w=38 l=1 ad=11.02 as=11.02 pd=76.58 ps=76.58
Xts SF FAST TB VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58

* boost: a second stage on the same gates whose output X drives two more
* halves at A and B, for DC gain below its zero (Rx, Cx near 3 MHz)
Xg1 X FGCM SG VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xg2 XD FGREF SG VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xgt SG VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xgd XD XD VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xgo X XD VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xrx X XZ VSS sky130_fd_pr__res_high_po w=0.35 l=16
Xcx XZ VSS sky130_fd_pr__cap_mim_m3_1 w=42 l=42
Xha A X VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=5 ad=2.9 as=2.9 pd=20.58 ps=20.58
Xhb B X VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=5 ad=2.9 as=2.9 pd=20.58 ps=20.58

* X and Cx start each release from X0, the halves' gate at a fifth of
* their nominal current density, so the boost does not wind up while the
* sense gates sit at reset
Xr1 RP VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xr2 RP RP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xr3 X0 RP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xr4 X0 X0 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=5 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xxr X OUTSELB X0 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xxz XZ OUTSELB X0 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* estimated wiring
Cw_sf SF VSS 10f
Cw_tb TB VSS 3f
Cw_x X VSS 5f
Cw_sg SG VSS 3f

* slow path on the sinks

* sense pair, 1 uA each in the fast range on long devices: low gm for a
* slow loop, high DC gain, and the whole tail for slewing CMC
Xc1 DC FGCM SC VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xc2 CMC FGREF SC VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xct SC VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* mirror load; a rising output common mode raises CMC
Xpd DC DC VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xpo CMC DC VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* dominant pole, 6 pF, with a lead zero near 1.6 MHz
Xrz CMC CZ VSS sky130_fd_pr__res_high_po w=0.35 l=16
Xccmc CZ VSS sky130_fd_pr__cap_mim_m3_1 w=54 l=54

* while OUTSEL is low CMC and Ccmc are held on CMR, where four diodes of
* the trim's own finger each carry the share's nominal current, so the
* sinks start near their balance. Four in parallel charge the 6 pF in the
* 250 ns between release and OUTSEL. The branch runs only while OUTSEL is
* low, because the slow range has little supply current to spare. Xqn sets
* 32 uA in the fast range, half of what Xm9a carries at tt in normal running
* (64.4 uA, operating point of the loop bench); redo it whenever the output
* stage is resized
Xinp OUTSELB OUTSEL VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
Xinn OUTSELB OUTSEL VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* VBN's own density: Xvbn is W 8 at 35.5 uA
Xqn QN VBN VSS VSS sky130_fd_pr__nfet_01v8 w=7.3 l=1 ad=2.12 as=2.12 pd=15.18 ps=15.18
Xqs QP OUTSELB QN VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* wide, so the turn keeps its VSD at ss_cold; 1 to 4
Xqd QP QP VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
Xqo CMR QP VDD VDD sky130_fd_pr__pfet_01v8 w=64 l=1 ad=18.56 as=18.56 pd=128.58 ps=128.58
Xqoff QP OUTSELB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
* the same W and L as Xm9a and Xm10a
Xqc1 CMR CMR VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xqc2 CMR CMR VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xqc3 CMR CMR VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xqc4 CMR CMR VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xhn CMC OUTSELB CMR VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xhp CMC OUTSEL CMR VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xzn CMC OUTSELB CZ VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xzp CMC OUTSEL CZ VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58

* estimated wiring
Cw_cmc CMC VSS 10f
Cw_dc DC VSS 3f
Cw_sc SC VSS 5f
Cw_qp QP VSS 5f
Cw_cmr CMR VSS 5f
.ends righolt_cmfb
