* righolt_cmfb
.subckt righolt_cmfb FGCM FGREF VBN INSEL OUTP OUTN CMC VDD VSS

* sense pair, 1 uA each in the fast range on long devices: low gm for a
* slow loop, high DC gain, and the whole tail for slewing CMC; the tail
* follows VBN, so the loop slows with the output stage in the slow range
Xc1 DC FGCM SC VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xc2 CMC FGREF SC VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xct SC VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* mirror load; a rising output common mode raises CMC
Xpd DC DC VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xpo CMC DC VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* dominant pole, 6 pF, with a lead zero near 1.6 MHz; the hold state,
* with GP floating, needs the margin
Xrz CMC CZ VSS sky130_fd_pr__res_high_po w=0.35 l=16
Xccmc CZ VSS sky130_fd_pr__cap_mim_m3_1 w=54 l=54

* while the plates sit at VCM both outputs are tied to CMC, so the sinks
* run as diodes against M7/M8 and Ccmc stores the gate voltage that
* balances them; the loop then starts from there instead of a rail
Xinp INSELB INSEL VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
Xinn INSELB INSEL VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xhpn OUTP INSELB CMC VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xhpp OUTP INSEL CMC VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xhnn OUTN INSELB CMC VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xhnp OUTN INSEL CMC VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
* Rz bypassed meanwhile, so Ccmc holds the tie voltage when it opens
Xzn CMC INSELB CZ VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xzp CMC INSEL CZ VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58

* estimated wiring
Cw_cmc CMC VSS 10f
Cw_dc DC VSS 3f
Cw_sc SC VSS 5f
.ends righolt_cmfb
