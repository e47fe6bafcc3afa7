* righolt_cmfb
.subckt righolt_cmfb FGCM FGREF VBN FAST OUTSEL PHI OUTP OUTN A B CMC VDD VSS

* fast path into the first stage

* a rising output common mode steers tail current away from the FGREF side,
* so less is pulled from A and B; each half is 50 um2 because their
* mismatch enters the differential offset
Xfc VDD FGCM SF VSS sky130_fd_pr__nfet_01v8 w=100 l=1 ad=29 as=29 pd=200.58 ps=200.58
Xfa A FGREF SF VSS sky130_fd_pr__nfet_01v8 w=50 l=1 ad=14.5 as=14.5 pd=100.58 ps=100.58
Xfb B FGREF SF VSS sky130_fd_pr__nfet_01v8 w=50 l=1 ad=14.5 as=14.5 pd=100.58 ps=100.58

* tail: 16 fingers of the W 12 L 2 sink unit in both ranges and 16 more in
* the fast range (256 uA fast, 32 uA slow); a quarter of it reaches each of
* A and B, and the output stage's sinks carry a copy of that quarter
Xta SF VBN VSS VSS sky130_fd_pr__nfet_01v8 w=192 l=2 nf=16 ad=27.84 as=27.84 pd=198.96 ps=198.96
Xtb TB VBN VSS VSS sky130_fd_pr__nfet_01v8 w=192 l=2 nf=16 ad=27.84 as=27.84 pd=198.96 ps=198.96
Xts SF FAST TB VSS sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58

* estimated wiring
Cw_sf SF VSS 10f
Cw_tb TB VSS 3f

* slow path on the sinks

* sense pair on long devices, 1 uA in hold and 8 uA in track (fast
* range): in hold the slow path alone holds the common mode, and more gm
* there costs that loop its margin, while in track the fast path holds it
* and the slow path can settle CMC within the wake-up's few clocks
Xc1 DC FGCM SC VSS sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xc2 CMC FGREF SC VSS sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xct SC VBN VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=4 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xctp SC PHI SCT VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xctt SCT VBN VSS VSS sky130_fd_pr__nfet_01v8 w=21 l=4 ad=6.09 as=6.09 pd=42.58 ps=42.58

* mirror load; a rising output common mode raises CMC
Xpd DC DC VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xpo CMC DC VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58

* dominant pole, 6 pF, with a lead zero near 1.6 MHz
Xrz CMC CZ VSS sky130_fd_pr__res_high_po w=0.35 l=16
Xccmc CZ VSS sky130_fd_pr__cap_mim_m3_1 w=54 l=54

* while OUTSEL is low both outputs are tied to CMC and Rz is bypassed, so the
* trim share runs as a diode against M7/M8 and Ccmc stores the level that
* balances them
Xinp OUTSELB OUTSEL VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
Xinn OUTSELB OUTSEL VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xhpn OUTP OUTSELB CMC VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xhpp OUTP OUTSEL CMC VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xhnn OUTN OUTSELB CMC VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xhnp OUTN OUTSEL CMC VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xzn CMC OUTSELB CZ VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xzp CMC OUTSEL CZ VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58

* estimated wiring
Cw_cmc CMC VSS 10f
Cw_dc DC VSS 3f
Cw_sc SC VSS 5f
.ends righolt_cmfb
