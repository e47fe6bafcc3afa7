* righolt_fgate
.subckt righolt_fgate INP INN OUTP OUTN VCM VFG FGRST OUTSEL INSEL FG1P FG1N FG2P FG2N FGCM FGREF VDD VSS

* control inverters
Xrsp FGRSTB FGRST VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
Xrsn FGRSTB FGRST VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xisp INSELB INSEL VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
Xisn INSELB INSEL VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xosp OUTSELB OUTSEL VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
Xosn OUTSELB OUTSEL VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* plate switches: pin on INSEL (OUTSEL on the outputs), VCM otherwise; low-Vt so mid-supply passes
Xsip PLIP INP INSEL INSELB VDD VSS righolt_fgate_tg
Xsic PLIP VCM INSELB INSEL VDD VSS righolt_fgate_tg
Xsin PLIN INN INSEL INSELB VDD VSS righolt_fgate_tg
Xsnc PLIN VCM INSELB INSEL VDD VSS righolt_fgate_tg
Xsop PLOP OUTP OUTSEL OUTSELB VDD VSS righolt_fgate_tg
Xsoc PLOP VCM OUTSELB OUTSEL VDD VSS righolt_fgate_tg
Xson PLON OUTN OUTSEL OUTSELB VDD VSS righolt_fgate_tg
Xsnn PLON VCM OUTSELB OUTSEL VDD VSS righolt_fgate_tg

* pair dividers, k = 0.24 / (0.24 + 0.28 + gate) near 0.27 with the W 96 L 1
* input devices in the fast range, near 0.3 in the slow one, where the gate is
* in weak inversion
Xc1p PLIP FG1P sky130_fd_pr__cap_mim_m3_1 w=11 l=11
Xf1p FG1P VSS sky130_fd_pr__cap_mim_m3_1 w=11.8 l=11.8
Xc1n PLIN FG1N sky130_fd_pr__cap_mim_m3_1 w=11 l=11
Xf1n FG1N VSS sky130_fd_pr__cap_mim_m3_1 w=11.8 l=11.8
* feedback gates cross over: FG2P from OUTN, FG2N from OUTP; their fixed
* plates are about 10 fF larger, which lowers k on this side by about 1.1%,
* the gain that the finite loop gain leaves at tt between the two ranges
* (the function bench gave +1.75% in the fast range and +1.1% in the slow
* one with 21 fF)
Xc2p PLON FG2P sky130_fd_pr__cap_mim_m3_1 w=11 l=11
Xf2p FG2P VSS sky130_fd_pr__cap_mim_m3_1 w=12 l=12
Xc2n PLOP FG2N sky130_fd_pr__cap_mim_m3_1 w=11 l=11
Xf2n FG2N VSS sky130_fd_pr__cap_mim_m3_1 w=12 l=12

* common-mode sense and its dummy on VCM; the fast path's W 100 gates add
* about 0.6 pF to each node, so 2 x 128 fF over 180 fF fixed gives k near
* 0.25, and a gate offset of a few mV costs the output about four times as much
Xcmp PLOP FGCM sky130_fd_pr__cap_mim_m3_1 w=8 l=8
Xcmn PLON FGCM sky130_fd_pr__cap_mim_m3_1 w=8 l=8
Xfcm FGCM VSS sky130_fd_pr__cap_mim_m3_1 w=9.5 l=9.5
Xrfp VCM FGREF sky130_fd_pr__cap_mim_m3_1 w=8 l=8
Xrfn VCM FGREF sky130_fd_pr__cap_mim_m3_1 w=8 l=8
Xfrf FGREF VSS sky130_fd_pr__cap_mim_m3_1 w=9.5 l=9.5

* reset to VFG
Xr1p FG1P VFG FGRST FGRSTB VDD VSS righolt_fgate_reset
Xr1n FG1N VFG FGRST FGRSTB VDD VSS righolt_fgate_reset
Xr2p FG2P VFG FGRST FGRSTB VDD VSS righolt_fgate_reset
Xr2n FG2N VFG FGRST FGRSTB VDD VSS righolt_fgate_reset
Xrcm FGCM VFG FGRST FGRSTB VDD VSS righolt_fgate_reset
Xrrf FGREF VFG FGRST FGRSTB VDD VSS righolt_fgate_reset

* pseudo-resistors: one unit to VFG and three from the plate keep the
* divider's ratio at DC, so the loop still has feedback there
Xp1pv FG1P VFG righolt_fgate_pr
Xp1pa PLIP P1PA righolt_fgate_pr
Xp1pb P1PA P1PB righolt_fgate_pr
Xp1pc P1PB FG1P righolt_fgate_pr
Xp1nv FG1N VFG righolt_fgate_pr
Xp1na PLIN P1NA righolt_fgate_pr
Xp1nb P1NA P1NB righolt_fgate_pr
Xp1nc P1NB FG1N righolt_fgate_pr
Xp2pv FG2P VFG righolt_fgate_pr
Xp2pa PLON P2PA righolt_fgate_pr
Xp2pb P2PA P2PB righolt_fgate_pr
Xp2pc P2PB FG2P righolt_fgate_pr
Xp2nv FG2N VFG righolt_fgate_pr
Xp2na PLOP P2NA righolt_fgate_pr
Xp2nb P2NA P2NB righolt_fgate_pr
Xp2nc P2NB FG2N righolt_fgate_pr
Xpcmv FGCM VFG righolt_fgate_pr
Xpcpa PLOP PCPA righolt_fgate_pr
Xpcpb PCPA FGCM righolt_fgate_pr
Xpcna PLON PCNA righolt_fgate_pr
Xpcnb PCNA FGCM righolt_fgate_pr
Xprfv FGREF VFG righolt_fgate_pr
Xprpa VCM PRPA righolt_fgate_pr
Xprpb PRPA FGREF righolt_fgate_pr
Xprna VCM PRNA righolt_fgate_pr
Xprnb PRNA FGREF righolt_fgate_pr

* estimated wiring
Cw_fg1p FG1P VSS 5f
Cw_fg1n FG1N VSS 5f
Cw_fg2p FG2P VSS 5f
Cw_fg2n FG2N VSS 5f
Cw_fgcm FGCM VSS 5f
Cw_fgref FGREF VSS 5f
Cw_plip PLIP VSS 10f
Cw_plin PLIN VSS 10f
Cw_plop PLOP VSS 10f
Cw_plon PLON VSS 10f
.ends righolt_fgate

* transmission gate, on while EN is high; each device gate has its own
* inverter, so the control nets see two small inputs instead of 0.4 pF.
* The inverters are L 0.5 because sixteen of them at L 0.15 leaked 0.8 uA
* at ff_hot in power-down
.subckt righolt_fgate_tg X Y EN ENB VDD VSS
Xgpp GP EN VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xgpn GP EN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xgnp GN ENB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xgnn GN ENB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* W 40 and W 128 put Ron C of an output plate near 0.09 ns at ss_cold,
* where both devices are weak near 0.92 V; drains on the plate side, where
* the fewer strips keep that capacitance down
Xn X GN Y VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
Xp X GP Y VDD sky130_fd_pr__pfet_01v8_lvt w=128 l=0.35 nf=8 ad=18.56 as=23.2 pd=130.32 ps=162.9
Cw_gp GP VSS 5f
Cw_gn GN VSS 2f
.ends righolt_fgate_tg

* pseudo-resistor: two diode-connected pfets back to back
.subckt righolt_fgate_pr X Y
Xa M M X X sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xb M M Y Y sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends righolt_fgate_pr

* reset switch, on while RST is high; the nfet passes the low VFG levels
* and the power-down level, where a pfet alone had 359 kohm at 0.7 V, and
* W 4/8 keep a gate within 1 mV of VFG against the pseudo-resistors' current
* at ss_cold
.subckt righolt_fgate_reset G VFG RST RSTB VDD VSS
Xn G RST VFG VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xp G RSTB VFG VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
.ends righolt_fgate_reset
