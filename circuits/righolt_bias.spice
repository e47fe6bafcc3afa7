* righolt_bias
.subckt righolt_bias IBIAS FAST PD FGRST VBN VFG VDD VSS

* control inverters
Xpdp PDB PD VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
Xpdn PDB PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xfsp FASTB FAST VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
Xfsn FASTB FAST VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xrsp FGRSTB FGRST VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
Xrsn FGRSTB FGRST VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* reference diode, 10 uA at the tail density (5 uA per um at L 1)
Xref IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* nfet to pfet turn, cut by PD
Xturn PT IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xturnsw VPB PDB PT VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xpdiode VPB VPB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* off in power-down: mirror gates to VDD
Xpoff VPB PDB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* VPB drives about 1.5 pF of mirror gates and must fall 1.3 V from its
* power-down level, which 10 uA alone takes over 200 ns; while FGRST is
* high a turn and a diode four times as large join it, at the same density
Xturnb PTB IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=1 nf=4 ad=1.16 as=1.16 pd=9.16 ps=9.16
Xturnbp PTP PDB PTB VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xturnbr VPBC FGRST PTP VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xpdiodeb VPBC VPB VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=1 nf=4 ad=2.32 as=2.32 pd=17.16 ps=17.16
Xpbsw VPB FGRST VPBC VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* outside the reset the copy's drain sits on VDD, not floating, which left
* the loop bench's operating point ill-defined at ff_cold
Xpbup VPBC FGRST VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.24 as=0.24 pd=2.26 ps=2.26

* tail reference: 10 uA always, 30 uA more in the fast range
Xmslow VBN VPB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xmfast FS VPB VDD VDD sky130_fd_pr__pfet_01v8 w=12 l=1 nf=3 ad=1.74 as=1.74 pd=13.16 ps=13.16
Xfastsw VBN FASTB FS VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* five fingers of the W 12 L 2 unit, so a sink of n fingers carries n/5 of
* the 40 uA (fast) or 10 uA (slow) reference
Xvbn VBN VBN VSS VSS sky130_fd_pr__nfet_01v8 w=60 l=2 nf=5 ad=8.7 as=8.7 pd=62.9 ps=62.9
Xvbnoff VBN PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* VBN carries about 20 pF of sink gates, which its 40 uA alone charges in
* about 0.5 us; while FGRST is high a copy four times as large joins it, so
* VBN settles before the gates are released
Xmslowb FBX VPB VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=1 nf=4 ad=2.32 as=2.32 pd=17.16 ps=17.16
Xmfastb FFX VPB VDD VDD sky130_fd_pr__pfet_01v8 w=48 l=1 nf=12 ad=6.96 as=6.96 pd=52.64 ps=52.64
Xfastswb FBX FASTB FFX VDD sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
Xvbsw VBNC FGRSTB FBX VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58
Xvbnb VBNC VBNC VSS VSS sky130_fd_pr__nfet_01v8 w=240 l=2 nf=20 ad=34.8 as=34.8 pd=248.6 ps=248.6
Xvbtie VBN FGRST VBNC VSS sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58

* VFG replica: one input-pair finger (W 12 L 1) at its own 16 uA over a
* resistor that stands for the tail sink's VDSAT, the lower source's fall at
* full scale and 50 mV (about 0.21 V at ss_cold); while FGRST is high a copy
* 21 times larger joins it to charge the gates. The copy is 21 units of the
* replica's own devices, because a single wide device gave another current
* per um and a VFG 44 mV low during reset
Xmfg VFG VPB VDD VDD sky130_fd_pr__pfet_01v8 w=6.4 l=1 ad=1.86 as=1.86 pd=13.38 ps=13.38
Xfgd VFG VFG FGS VSS sky130_fd_pr__nfet_01v8 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
Xfgr FGS VSS VSS sky130_fd_pr__res_high_po w=0.35 l=18
Xmfgb FBS VPB VDD VDD sky130_fd_pr__pfet_01v8 w=6.4 l=1 ad=1.86 as=1.86 pd=13.38 ps=13.38 m=21
* low-Vt, so its drop stays near 80 mV at ss_cold and the copy's pfet sees
* nearly the replica's VSD
Xfgbsw VFGB FGRSTB FBS VDD sky130_fd_pr__pfet_01v8_lvt w=36 l=0.35 ad=10.44 as=10.44 pd=72.58 ps=72.58
Xfgbd VFGB VFGB FGBS VSS sky130_fd_pr__nfet_01v8 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 m=21
* 21 units of Xfgr in parallel keep the two drops equal
Xfgbr1 FGBS VSS VSS sky130_fd_pr__res_high_po w=0.35 l=18
Xfgbr2 FGBS VSS VSS sky130_fd_pr__res_high_po w=0.35 l=18
Xfgbr3 FGBS VSS VSS sky130_fd_pr__res_high_po w=0.35 l=18
Xfgbr4 FGBS VSS VSS sky130_fd_pr__res_high_po w=0.35 l=18
Xfgbr5 FGBS VSS VSS sky130_fd_pr__res_high_po w=0.35 l=18
Xfgbr6 FGBS VSS VSS sky130_fd_pr__res_high_po w=0.35 l=18
Xfgbr7 FGBS VSS VSS sky130_fd_pr__res_high_po w=0.35 l=18
Xfgbr8 FGBS VSS VSS sky130_fd_pr__res_high_po w=0.35 l=18
Xfgbr9 FGBS VSS VSS sky130_fd_pr__res_high_po w=0.35 l=18
Xfgbr10 FGBS VSS VSS sky130_fd_pr__res_high_po w=0.35 l=18
Xfgbr11 FGBS VSS VSS sky130_fd_pr__res_high_po w=0.35 l=18
Xfgbr12 FGBS VSS VSS sky130_fd_pr__res_high_po w=0.35 l=18
Xfgbr13 FGBS VSS VSS sky130_fd_pr__res_high_po w=0.35 l=18
Xfgbr14 FGBS VSS VSS sky130_fd_pr__res_high_po w=0.35 l=18
Xfgbr15 FGBS VSS VSS sky130_fd_pr__res_high_po w=0.35 l=18
Xfgbr16 FGBS VSS VSS sky130_fd_pr__res_high_po w=0.35 l=18
Xfgbr17 FGBS VSS VSS sky130_fd_pr__res_high_po w=0.35 l=18
Xfgbr18 FGBS VSS VSS sky130_fd_pr__res_high_po w=0.35 l=18
Xfgbr19 FGBS VSS VSS sky130_fd_pr__res_high_po w=0.35 l=18
Xfgbr20 FGBS VSS VSS sky130_fd_pr__res_high_po w=0.35 l=18
Xfgbr21 FGBS VSS VSS sky130_fd_pr__res_high_po w=0.35 l=18
Xfgbn VFG FGRST VFGB VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
Xfgbp VFG FGRSTB VFGB VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58

* estimated wiring
Cw_vbn VBN VSS 10f
Cw_vbnc VBNC VSS 5f
Cw_vfg VFG VSS 20f
Cw_vfgb VFGB VSS 10f
Cw_vpb VPB VSS 5f
Cw_vpbc VPBC VSS 3f
.ends righolt_bias
