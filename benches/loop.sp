* righolt loop: tracking loop and common-mode paths in every load state
.include ../circuits/righolt.spice
.include ../circuits/righolt_bias.spice
.include ../circuits/righolt_fgate.spice
.include ../circuits/righolt_stage2.spice
.include ../circuits/righolt_cmfb.spice
.include ../circuits/righolt_clkgen.spice
.include fixture.spice

* The analog blocks wired as in righolt_analog, with the sequencer's settled
* outputs (FGRST low, OUTSEL and INSEL high) driven by the bench. Each copy
* breaks one loop: the feedback plates (tracking loop and whole common-mode
* loop), the slow path at CMC, or the fast path at its drains into A and B.
* A DC operating point cannot represent gates that only hold charge, so each
* floating gate gets 1 Gohm to VFG and 3 Gohm from its plate, in the ratio of
* its capacitors; they set the DC point and vanish above 1 kHz.
.subckt righolt_loopcut INP INN VCM IBIAS CLK FAST HX VDD INJP INJN INJC INJA OUTP OUTN
+ params: ld=1n cd=1e-18 lc=1n cc=1e-18 lf=1n cf=1e-18
Xbias IBIAS FAST 0 0 VBN VFG VDD 0 righolt_bias
Xfgate INP INN FBP FBN VCM VFG 0 VDD VDD FG1P FG1N FG2P FG2N FGCM FGREF VDD 0 righolt_fgate
Xstage1 FG1P FG1N FG2P FG2N VBN FAST A B Y VDD 0 righolt_stage1
Xstage2 A B Y PHI PHINO VDD VDD CMCI VBN FAST OUTP OUTN VDD 0 righolt_stage2
Xcmfb FGCM FGREF VBN FAST VDD OUTP OUTN AF BF CMC VDD 0 righolt_cmfb
Xclkgen CLK 0 PHI PHIB PHINO PHINOB HOLD CLKQ VDD 0 righolt_clkgen
Cw_outp OUTP 0 30f
Cw_outn OUTN 0 30f
Cw_a A 0 10f
Cw_b B 0 10f
Cw_phi PHI 0 10f
Cw_phino PHINO 0 10f
Cw_vfg VFG 0 30f
Cw_cmc CMC 0 10f

* tracking and whole common-mode loop
Lbp OUTP FBP {ld}
Lbn OUTN FBN {ld}
Cip FBP INJP {cd}
Cin FBN INJN {cd}

* slow path
Lcm CMC CMCI {lc}
Ccm CMCI INJC {cc}

* fast path: its drains (the A and B pins of righolt_cmfb) return into AC
* ground and a test current enters A and B, because the drains are current
* sources
Lfa AF A {lf}
Lfb BF B {lf}
Cfa AF RA {cf}
Cfb BF RB {cf}
Vra RA 0 0
Vrb RB 0 0
Gia 0 A INJA 0 1
Gib 0 B INJA 0 1

Rg1p FG1P VFG 1g
Rg1n FG1N VFG 1g
Rg2p FG2P VFG 1g
Rg2n FG2N VFG 1g
Rgcm FGCM VFG 1g
Rgrf FGREF VFG 1g
Rp1p INP FG1P 3g
Rp1n INN FG1N 3g
Rp2p FBN FG2P 3g
Rp2n FBP FG2N 3g
Rpcp FBP FGCM 2g
Rpcn FBN FGCM 2g
Rprf VCM FGREF 1g

Xload OUTP OUTN CAPP CAPN HX VDD 0 righolt_nextstage
.ends righolt_loopcut

Vdd VDD 0 {vdd}
Vref VREF 0 {vdd}
Vcm VCMS 0 0.9
* state selectors: 1 tracks or closes the next stage's switch
Vcsel CSEL 0 1
Vhsel HSEL 0 0
Bclk CLKS 0 v = v(vdd)*v(csel)
Bhx HX 0 v = v(vdd)*v(hsel)
Vfast FASTS 0 {fast*vdd}
Vin INS 0 0.9
* differential 1 and common mode 1 at once; the copies are symmetric, so
* the two modes do not mix
Vinjp INJP 0 dc 0 ac 1.5
Vinjn INJN 0 dc 0 ac 0.5
Vinjc INJC 0 dc 0 ac 1
Vinja INJA 0 dc 0 ac 1

* tracking loop and whole common-mode loop broken
Ib1 VREF IB1 10u
Rb1 VREF IB1 10meg
Rcm1 VCMS VCM1 1k
Rclk1 CLKS CLK1 50
Rfs1 FASTS FAST1 50
Ri1p INS INP1 50
Ri1n INS INN1 50
Xdiff INP1 INN1 VCM1 IB1 CLK1 FAST1 HX VDD INJP INJN 0 0 OP1 ON1 righolt_loopcut ld=1e6 cd=1

* slow path broken
Ib2 VREF IB2 10u
Rb2 VREF IB2 10meg
Rcm2 VCMS VCM2 1k
Rclk2 CLKS CLK2 50
Rfs2 FASTS FAST2 50
Ri2p INS INP2 50
Ri2n INS INN2 50
Xcm INP2 INN2 VCM2 IB2 CLK2 FAST2 HX VDD 0 0 INJC 0 OP2 ON2 righolt_loopcut lc=1e6 cc=1

* fast path broken
Ib4 VREF IB4 10u
Rb4 VREF IB4 10meg
Rcm4 VCMS VCM4 1k
Rclk4 CLKS CLK4 50
Rfs4 FASTS FAST4 50
Ri4p INS INP4 50
Ri4n INS INN4 50
Xfp INP4 INN4 VCM4 IB4 CLK4 FAST4 HX VDD 0 0 0 INJA OP4 ON4 righolt_loopcut lf=1e6 cf=1

* every loop closed with a DC differential input of 0.5 V; a common-mode
* current into both outputs shows how much of the output common mode turns
* into differential output
Ib5 VREF IB5 10u
Rb5 VREF IB5 10meg
Rcm5 VCMS VCM5 1k
Rclk5 CLKS CLK5 50
Rfs5 FASTS FAST5 50
Vi5p IN5P 0 1.15
Vi5n IN5N 0 0.65
Ri5p IN5P INP5 50
Ri5n IN5N INN5 50
Iq5p 0 OP5 dc 0 ac 1u
Iq5n 0 ON5 dc 0 ac 1u
Xcmd INP5 INN5 VCM5 IB5 CLK5 FAST5 HX VDD 0 0 0 0 OP5 ON5 righolt_loopcut

* whole loop for the hold state: a DC point cannot hold GP at its tracked
* value, so the common-mode loop in hold is judged from a transient step
Vclk3 CK3 0 pulse({vdd} 0 1u 0.2n 0.2n 10u 20u)
Vhx3 HX3 0 {vdd}
Ib3 VREF IB3 10u
Rb3 VREF IB3 10meg
Rcm3 VCMS VCM3 1k
Rclk3 CK3 CLK3 50
Rfs3 FASTS FAST3 50
Ri3p INS INP3 50
Ri3n INS INN3 50
Ikp OP3 0 pulse(0 10u 1.5u 1n 1n 10u 20u)
Ikn ON3 0 pulse(0 10u 1.5u 1n 1n 10u 20u)
Xhold INP3 INN3 VCM3 IB3 CLK3 FAST3 HX3 VDD 0 0 0 0 OP3 ON3 righolt_loopcut

.control
set num_threads=1

* margin to the nearer of +180 and -180 degrees at a falling 0 dB crossing
define margin(p) 180-abs(p-360*floor((p+180)/360))

op
let cmc_track = v(xdiff.cmc)
echo "cmc_track_v = $&cmc_track"

foreach closed 0 1
  set state = open
  if $closed = 1
    set state = closed
    alter vhsel dc = 1
  end
  ac dec 40 1k 10g
  let t = -(v(op1)-v(on1))/(v(xdiff.fbp)-v(xdiff.fbn))
  let tw = -(v(op1)+v(on1))/(v(xdiff.fbp)+v(xdiff.fbn))
  let ts = -v(xcm.cmc)/v(xcm.cmci)
  let tf = -(i(v.xfp.vra)+i(v.xfp.vrb))/2
  foreach loop t tw ts tf
    let db_$loop = db($loop)
    let ph_$loop = 180/pi*cph($loop)
  end
  meas ac fu when db_t=0 fall=1
  meas ac phu find ph_t when db_t=0 fall=1
  meas ac fw when db_tw=0 fall=last
  meas ac phw find ph_tw when db_tw=0 fall=last
  meas ac fs when db_ts=0 fall=last
  meas ac phs find ph_ts when db_ts=0 fall=last
  meas ac ff0 find db_tf at=10k
  meas ac t0 find db_t at=10k
  let cmd = abs(v(op5)-v(on5))/abs((v(op5)+v(on5))/2)
  meas ac cmdiff find cmd at=10k
  let peak = vecmax(db_tf)
  let pm = margin(phu)
  let pmw = margin(phw)
  let pms = margin(phs)
  echo "t0_track_{$state}_db = $&t0"
  echo "t0_db = $&t0"
  echo "cm_to_diff_{$state}_vv = $&cmdiff"
  echo "cm_to_diff_vv = $&cmdiff"
  echo "fu_track_{$state}_hz = $&fu"
  echo "pm_track_{$state}_deg = $&pm"
  echo "pm_deg = $&pm"
  echo "cm_fc_track_{$state}_hz = $&fw"
  echo "cm_pm_track_{$state}_deg = $&pmw"
  echo "cm_pm_deg = $&pmw"
  echo "cm_slow_fc_track_{$state}_hz = $&fs"
  echo "cm_slow_pm_track_{$state}_deg = $&pms"
  echo "cm_fast_gain_10k_{$state}_db = $&ff0"
  echo "cm_fast_peak_track_{$state}_db = $&peak"

  * the fast path alone need not reach 0 dB, which it does not in the
  * slow range; its crossover and margin are printed where it does
  if peak > 0
    meas ac ff when db_tf=0 fall=last
    meas ac phf find ph_tf when db_tf=0 fall=last
    let pmf = margin(phf)
    echo "cm_fast_fc_track_{$state}_hz = $&ff"
    echo "cm_fast_pm_track_{$state}_deg = $&pmf"
  end
end

* hold: a 10 uA common-mode step in each output 0.5 us into a long hold;
* the margin is estimated from the overshoot of a second-order response
alter @l.xdiff.lbp[inductance] = 1e-9
alter @l.xdiff.lbn[inductance] = 1e-9
alter @c.xdiff.cip[capacitance] = 1e-18
alter @c.xdiff.cin[capacitance] = 1e-18
alter @l.xcm.lcm[inductance] = 1e-9
alter @c.xcm.ccm[capacitance] = 1e-18
alter @l.xfp.lfa[inductance] = 1e-9
alter @l.xfp.lfb[inductance] = 1e-9
alter @c.xfp.cfa[capacitance] = 1e-18
alter @c.xfp.cfb[capacitance] = 1e-18
tran 1n 3u
let cm = (v(op3)+v(on3))/2
meas tran cmbase find cm at=1.49u
meas tran cmc_hold_v find v(xhold.cmc) at=1.49u
echo "cmc_hold_v = $&cmc_hold_v"
meas tran cmend find cm at=2.95u
meas tran cmpeak max cm from=1.5u to=2.95u
meas tran cmtrough min cm from=1.5u to=2.95u
let step = cmend-cmbase
let ovp = (cmpeak-cmend)/step
let ovn = (cmtrough-cmend)/step
let over = (ovp+ovn+abs(ovp-ovn))/2
let over = (over+1e-3+abs(over-1e-3))/2
let zeta = -ln(over)/sqrt(pi^2+ln(over)^2)
let cpm = 180/pi*atan(2*zeta/sqrt(sqrt(1+4*zeta^4)-2*zeta^2))
let step_mv = step*1000
echo "cm_hold_step_mv = $&step_mv"
echo "cm_slow_pm_hold_deg = $&cpm"
echo "cm_pm_hold_deg = $&cpm"
echo "cm_pm_deg = $&cpm"
.endc
.end
