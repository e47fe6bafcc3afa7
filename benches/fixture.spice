* bench fixture: references, source resistors, the IP and its next stage
.subckt righolt_fixture SP SN CLKS FASTS PDS OUTP OUTN CAPP CAPN HOLD READY VDD
Vref VREF 0 {vdd}
Ibias VREF IBIAS 10u
Rbias VREF IBIAS 10meg
Vcm VCMS 0 0.9
Rcm VCMS VCM 1k
Rinp SP INP 50
Rinn SN INN 50
Rclk CLKS CLK 50
Rfast FASTS FAST 50
Rpd PDS PD 50
Xdut INP INN OUTP OUTN VCM IBIAS CLK FAST PD HOLD READY VDD 0 righolt
Xload OUTP OUTN CAPP CAPN HOLD VDD 0 righolt_nextstage
.ends righolt_fixture

* next stage: transmission gate and 2 pF per side, closed while HOLD is high
.subckt righolt_nextstage OUTP OUTN CAPP CAPN HOLD VDD VSS
Xinv HOLD VSS VSS VDD VDD HOLDB sky130_fd_sc_hd__inv_2
* low-Vt, because at ss_cold the regular pair has a dead band near 0.95 V
Xnp OUTP HOLD CAPP VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xpp OUTP HOLDB CAPP VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58
Xnn OUTN HOLD CAPN VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xpn OUTN HOLDB CAPN VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58
Xcp CAPP VSS sky130_fd_pr__cap_mim_m3_1 w=31.1 l=31.1
Xcn CAPN VSS sky130_fd_pr__cap_mim_m3_1 w=31.1 l=31.1
Cw_hold HOLD VSS 20f
.ends righolt_nextstage
