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

* tail reference: 10 uA always, 30 uA more in the fast range
Xmslow VBN VPB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xmfast FS VPB VDD VDD sky130_fd_pr__pfet_01v8 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
Xfastsw VBN FASTB FS VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xvbn VBN VBN VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xvbnoff VBN PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* VFG replica: the input device at its own density over a 0.33 V tail
* drop, so the split tails stay saturated when the output common mode
* falls; 15 uA in normal running, and while FGRST is high a copy 21 times
* larger joins it to charge the gates
Xmfg VFG VPB VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
Xfgd VFG VFG FGS VSS sky130_fd_pr__nfet_01v8 w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
Xfgr FGS VSS VSS sky130_fd_pr__res_high_po w=0.35 l=23.6
Xmfgb FBS VPB VDD VDD sky130_fd_pr__pfet_01v8 w=126 l=1 ad=36.54 as=36.54 pd=252.58 ps=252.58
Xfgbsw VFGB FGRSTB FBS VDD sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
Xfgbd VFGB VFGB FGBS VSS sky130_fd_pr__nfet_01v8 w=126 l=2 ad=36.54 as=36.54 pd=252.58 ps=252.58
* 21 units of Xfgr in parallel keep the two drops equal
Xfgbr1 FGBS VSS VSS sky130_fd_pr__res_high_po w=0.35 l=23.6
Xfgbr2 FGBS VSS VSS sky130_fd_pr__res_high_po w=0.35 l=23.6
Xfgbr3 FGBS VSS VSS sky130_fd_pr__res_high_po w=0.35 l=23.6
Xfgbr4 FGBS VSS VSS sky130_fd_pr__res_high_po w=0.35 l=23.6
Xfgbr5 FGBS VSS VSS sky130_fd_pr__res_high_po w=0.35 l=23.6
Xfgbr6 FGBS VSS VSS sky130_fd_pr__res_high_po w=0.35 l=23.6
Xfgbr7 FGBS VSS VSS sky130_fd_pr__res_high_po w=0.35 l=23.6
Xfgbr8 FGBS VSS VSS sky130_fd_pr__res_high_po w=0.35 l=23.6
Xfgbr9 FGBS VSS VSS sky130_fd_pr__res_high_po w=0.35 l=23.6
Xfgbr10 FGBS VSS VSS sky130_fd_pr__res_high_po w=0.35 l=23.6
Xfgbr11 FGBS VSS VSS sky130_fd_pr__res_high_po w=0.35 l=23.6
Xfgbr12 FGBS VSS VSS sky130_fd_pr__res_high_po w=0.35 l=23.6
Xfgbr13 FGBS VSS VSS sky130_fd_pr__res_high_po w=0.35 l=23.6
Xfgbr14 FGBS VSS VSS sky130_fd_pr__res_high_po w=0.35 l=23.6
Xfgbr15 FGBS VSS VSS sky130_fd_pr__res_high_po w=0.35 l=23.6
Xfgbr16 FGBS VSS VSS sky130_fd_pr__res_high_po w=0.35 l=23.6
Xfgbr17 FGBS VSS VSS sky130_fd_pr__res_high_po w=0.35 l=23.6
Xfgbr18 FGBS VSS VSS sky130_fd_pr__res_high_po w=0.35 l=23.6
Xfgbr19 FGBS VSS VSS sky130_fd_pr__res_high_po w=0.35 l=23.6
Xfgbr20 FGBS VSS VSS sky130_fd_pr__res_high_po w=0.35 l=23.6
Xfgbr21 FGBS VSS VSS sky130_fd_pr__res_high_po w=0.35 l=23.6
Xfgbn VFG FGRST VFGB VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
Xfgbp VFG FGRSTB VFGB VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58

* estimated wiring
Cw_vbn VBN VSS 10f
Cw_vfg VFG VSS 20f
Cw_vfgb VFGB VSS 10f
Cw_vpb VPB VSS 5f
.ends righolt_bias
