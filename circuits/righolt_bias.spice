* righolt_bias
.subckt righolt_bias IBIAS FAST PD FGRST VBN VBP VFG VDD VSS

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

* bleed reference: a quarter of a first-stage bleed on a VBN mirror, so
* the bleeds follow FAST with the tails
Xbln VBP VBN VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xblp VBP VBP VDD VDD sky130_fd_pr__pfet_01v8 w=36 l=3 ad=10.44 as=10.44 pd=72.58 ps=72.58
Xbloff VBP PDB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* VFG replica: the input device at its own density over a 0.2 V tail drop,
* 15 uA in normal running; while FGRST is high a copy seven times larger
* joins it, so VFG settles into about 6 pF of gates by edge 3 and keeps
* its level when the copy leaves
Xmfg VFG VPB VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
Xfgd VFG VFG FGS VSS sky130_fd_pr__nfet_01v8 w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
Xfgr FGS VSS VSS sky130_fd_pr__res_high_po w=0.35 l=13.4
Xmfgb FBS VPB VDD VDD sky130_fd_pr__pfet_01v8 w=42 l=1 ad=12.18 as=12.18 pd=84.58 ps=84.58
Xfgbsw VFGB FGRSTB FBS VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xfgbd VFGB VFGB FGBS VSS sky130_fd_pr__nfet_01v8 w=42 l=2 ad=12.18 as=12.18 pd=84.58 ps=84.58
* seven units of Xfgr in parallel keep the two drops equal
Xfgbr1 FGBS VSS VSS sky130_fd_pr__res_high_po w=0.35 l=13.4
Xfgbr2 FGBS VSS VSS sky130_fd_pr__res_high_po w=0.35 l=13.4
Xfgbr3 FGBS VSS VSS sky130_fd_pr__res_high_po w=0.35 l=13.4
Xfgbr4 FGBS VSS VSS sky130_fd_pr__res_high_po w=0.35 l=13.4
Xfgbr5 FGBS VSS VSS sky130_fd_pr__res_high_po w=0.35 l=13.4
Xfgbr6 FGBS VSS VSS sky130_fd_pr__res_high_po w=0.35 l=13.4
Xfgbr7 FGBS VSS VSS sky130_fd_pr__res_high_po w=0.35 l=13.4
Xfgbn VFG FGRST VFGB VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xfgbp VFG FGRSTB VFGB VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58

* estimated wiring
Cw_vbn VBN VSS 10f
Cw_vbp VBP VSS 10f
Cw_vfg VFG VSS 20f
Cw_vfgb VFGB VSS 10f
Cw_vpb VPB VSS 5f
.ends righolt_bias
