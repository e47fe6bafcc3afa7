* righolt_stage2
.subckt righolt_stage2 A B Y PHI PHINO INSEL OUTSEL CMC VBN FAST OUTP OUTN VDD VSS

* while OUTSEL is low both switch pairs stay closed, so A, B, Y, GP and GN
* sit together on the load diodes; from OUTSEL until INSEL the stage tracks
* without a break, so both loops centre the outputs before the input arrives
Xpbp PHIB PHI VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xpbn PHIB PHI VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
Xibp INSELB INSEL VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xibn INSELB INSEL VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58

* TRK = PHI or not INSEL
Xtep TRK PHIB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xtes TRK INSEL VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xten TRK PHIB TN VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xtem TN INSEL VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* HLD = not OUTSEL, or PHINO once INSEL is high
Xnbp PHINOB PHINO VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xnbn PHINOB PHINO VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
Xhep HLD PHINOB HP VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xhei HP INSELB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xhes HLD OUTSEL VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xhem HLD OUTSEL HN VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xhen HN PHINOB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xhnn HN INSELB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* track switches; A sits near 0.6 V, so an nfet alone suffices
Xs1 A TRK GP VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xs2 B TRK GN VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* hold switches tie A and B to Y
Xs3 A HLD Y VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xs4 B HLD Y VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* output pfets: 24 fingers of the load pair's W 15 L 0.5 finger against its
* 32, so each carries three quarters of M5's current at every corner
Xm7 OUTP GP VDD VDD sky130_fd_pr__pfet_01v8 w=360 l=0.5 nf=24 ad=52.2 as=52.2 pd=367.2 ps=367.2
Xm8 OUTN GN VDD VDD sky130_fd_pr__pfet_01v8 w=360 l=0.5 nf=24 ad=52.2 as=52.2 pd=367.2 ps=367.2

* sinks on VBN itself: a coupling of their gates to GP gave the common-mode
* loop a lead but left a doublet that stretched settling at ss_hot
* fixed share in W 12 L 2 sink fingers: the 23 that balanced M5's current
* with the boost's 4 fingers on it (loop bench), less the 3 that copied
* them; the fast-range group is 2 fingers, not 3, because of M7's lower VSD
* and the tails' lower VDS against their references
Xm9b OUTP VBN VSS VSS sky130_fd_pr__nfet_01v8 w=240 l=2 nf=20 ad=34.8 as=34.8 pd=248.8 ps=248.8
Xm9f OUTP VBN S9F VSS sky130_fd_pr__nfet_01v8 w=24 l=2 nf=2 ad=3.48 as=3.48 pd=26.96 ps=26.96
Xs9f S9F FAST VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xm10b OUTN VBN VSS VSS sky130_fd_pr__nfet_01v8 w=240 l=2 nf=20 ad=34.8 as=34.8 pd=248.8 ps=248.8
Xm10f OUTN VBN S10F VSS sky130_fd_pr__nfet_01v8 w=24 l=2 nf=2 ad=3.48 as=3.48 pd=26.96 ps=26.96
Xs10f S10F FAST VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58

* slow common-mode trim on CMC: five sink fingers, so the balance sits at
* CMC = VBN and the trim covers the 7% spread of M7 against the fixed
* share (its VSD is 0.3 V below M5's at ss_cold) with half again in reserve
Xm9a OUTP CMC VSS VSS sky130_fd_pr__nfet_01v8 w=60 l=2 nf=5 ad=8.7 as=8.7 pd=62.9 ps=62.9
Xm10a OUTN CMC VSS VSS sky130_fd_pr__nfet_01v8 w=60 l=2 nf=5 ad=8.7 as=8.7 pd=62.9 ps=62.9

* 5 pF from Y to VDD damps the common-mode resonance between Y and the
* Miller-multiplied outputs (2.5 MHz, +10 dB without it)
Xcy Y VDD sky130_fd_pr__cap_mim_m3_1 w=49.3 l=49.3

* Miller compensation, 0.47 pF with 1.2 kohm; the extracted core keeps 60
* degrees or more in every state, and fu is 30 to 50 MHz in the fast range
Xrcp GP CP VSS sky130_fd_pr__res_high_po w=1.41 l=4
Xccp CP OUTP sky130_fd_pr__cap_mim_m3_1 w=15 l=15
Xrcn GN CN VSS sky130_fd_pr__res_high_po w=1.41 l=4
Xccn CN OUTN sky130_fd_pr__cap_mim_m3_1 w=15 l=15

* estimated wiring
Cw_gp GP VSS 5f
Cw_gn GN VSS 5f
Cw_outp OUTP VSS 20f
Cw_outn OUTN VSS 20f
Cw_cp CP VSS 20f
Cw_cn CN VSS 20f
.ends righolt_stage2
