* righolt loop: tracking loop and common-mode paths in every load state
.include ../circuits/righolt.spice
.include ../circuits/righolt_bias.spice
.include ../circuits/righolt_fgate.spice
.include ../circuits/righolt_stage2.spice
.include ../circuits/righolt_cmfb.spice
.include ../circuits/righolt_clkgen.spice
.include fixture.spice

* The analog blocks wired as in righolt_analog, with the sequencer's settled
* outputs (FGRST low, OUTSEL and INSEL high) driven by the bench. Every loop
* is closed by 1 nH and 1e-18 F; the control section opens one at a time by
* altering them to 1 MH and 1 F: the feedback plates (tracking loop and whole
* common-mode loop), the slow path at CMC, or the fast path at its drains
* into A and B. A DC operating point cannot represent gates that only hold
* charge, so each floating gate gets 1 Gohm to VFG and 3 Gohm from its plate,
* in the ratio of its capacitors; they set the DC point and vanish above 1 kHz.
.subckt righolt_loopcut INP INN VCM IBIAS CLK FAST HX VDD INJP INJN INJC INJA OUTP OUTN
Xbias IBIAS FAST 0 0 VBN VFG VDD 0 righolt_bias
Xfgate INP INN FBP FBN VCM VFG 0 VDD VDD FG1P FG1N FG2P FG2N FGCM FGREF VDD 0 righolt_fgate
Xstage1 FG1P FG1N FG2P FG2N VBN FAST A B Y VDD 0 righolt_stage1
Xstage2 A B Y PHI PHINO VDD VDD CMCI VBN FAST OUTP OUTN VDD 0 righolt_stage2
Xcmfb FGCM FGREF VBN FAST VDD PHI OUTP OUTN AF BF CMC VDD 0 righolt_cmfb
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
Lbp OUTP FBP 1n
Lbn OUTN FBN 1n
Cip FBP INJP 1e-18
Cin FBN INJN 1e-18

* slow path
Lcm CMC CMCI 1n
Ccm CMCI INJC 1e-18

* fast path: its drains (the A and B pins of righolt_cmfb) return into AC
* ground and a test current enters A and B, because the drains are current
* sources
Lfa AF A 1n
Lfb BF B 1n
Cfa AF RA 1e-18
Cfb BF RB 1e-18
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

* One copy is taken through the cuts and states in turn with alter. Each kit
* MOSFET expands its own model bins, so ngspice's subcircuit expansion grows
* with the square of the instance count and a copy per cut spent most of the
* run before any analysis.
Vdd VDD 0 {vdd}
Vref VREF 0 {vdd}
Ibias VREF IB 10u
Rbias VREF IB 10meg
Vcm VCMS 0 0.9
Rcm VCMS VCM 1k
Vfast FASTS 0 {fast*vdd}
Rfast FASTS FAST 50

* tracks at DC, falls to hold at 1 us for the transient
Vclk CLKS 0 pulse({vdd} 0 1u 0.2n 0.2n 10u 20u)
Rclk CLKS CLK 50

* next stage's switch: 1 closes it
Vhsel HSEL 0 0
Bhx HX 0 v = v(vdd)*v(hsel)

Vinp INSP 0 0.9
Vinn INSN 0 0.9
Rinp INSP INP 50
Rinn INSN INN 50

* test inputs, each with AC only in its own run
Vinjp INJP 0 dc 0 ac 0
Vinjn INJN 0 dc 0 ac 0
Vinjc INJC 0 dc 0 ac 0
Vinja INJA 0 dc 0 ac 0

* common-mode current in both outputs: 1 uA AC with every loop closed, and a
* 10 uA step 0.5 us into hold
Iop OP 0 dc 0 ac 0 pulse(0 10u 1.5u 1n 1n 10u 20u)
Ion ON 0 dc 0 ac 0 pulse(0 10u 1.5u 1n 1n 10u 20u)

Xdut INP INN VCM IB CLK FAST HX VDD INJP INJN INJC INJA OP ON righolt_loopcut

.control
set num_threads=1

* margin to the nearer of +180 and -180 degrees at a falling 0 dB crossing
define margin(p) 180-abs(p-360*floor((p+180)/360))

op
let cmc_track = v(xdut.cmc)
echo "cmc_track_v = $&cmc_track"

foreach closed 0 1
  set state = open
  if $closed = 1
    set state = closed
    alter vhsel dc = 1
  end

  * feedback plates open, differential 1 and common mode 1 at once; the copy
  * is symmetric, so the two modes do not mix
  alter @l.xdut.lbp[inductance] = 1e6
  alter @l.xdut.lbn[inductance] = 1e6
  alter @c.xdut.cip[capacitance] = 1
  alter @c.xdut.cin[capacitance] = 1
  alter @vinjp[acmag] = 1.5
  alter @vinjn[acmag] = 0.5
  ac dec 40 1k 10g
  let t = -(v(op)-v(on))/(v(xdut.fbp)-v(xdut.fbn))
  let tw = -(v(op)+v(on))/(v(xdut.fbp)+v(xdut.fbn))
  set plot_t = $curplot
  alter @l.xdut.lbp[inductance] = 1e-9
  alter @l.xdut.lbn[inductance] = 1e-9
  alter @c.xdut.cip[capacitance] = 1e-18
  alter @c.xdut.cin[capacitance] = 1e-18
  alter @vinjp[acmag] = 0
  alter @vinjn[acmag] = 0

  * slow path open
  alter @l.xdut.lcm[inductance] = 1e6
  alter @c.xdut.ccm[capacitance] = 1
  alter @vinjc[acmag] = 1
  ac dec 40 1k 10g
  let ts = -v(xdut.cmc)/v(xdut.cmci)
  set plot_ts = $curplot
  alter @l.xdut.lcm[inductance] = 1e-9
  alter @c.xdut.ccm[capacitance] = 1e-18
  alter @vinjc[acmag] = 0

  * fast path open
  alter @l.xdut.lfa[inductance] = 1e6
  alter @l.xdut.lfb[inductance] = 1e6
  alter @c.xdut.cfa[capacitance] = 1
  alter @c.xdut.cfb[capacitance] = 1
  alter @vinja[acmag] = 1
  ac dec 40 1k 10g
  let tf = -(i(v.xdut.vra)+i(v.xdut.vrb))/2
  set plot_tf = $curplot
  alter @l.xdut.lfa[inductance] = 1e-9
  alter @l.xdut.lfb[inductance] = 1e-9
  alter @c.xdut.cfa[capacitance] = 1e-18
  alter @c.xdut.cfb[capacitance] = 1e-18
  alter @vinja[acmag] = 0

  * every loop closed with a DC differential input of 0.5 V; the common-mode
  * current shows how much of the output common mode turns into
  * differential output
  alter vinp dc = 1.15
  alter vinn dc = 0.65
  alter @iop[acmag] = 1e-6
  alter @ion[acmag] = 1e-6
  ac dec 40 1k 10g
  let cmd = abs(v(op)-v(on))/abs((v(op)+v(on))/2)
  alter vinp dc = 0.9
  alter vinn dc = 0.9
  alter @iop[acmag] = 0
  alter @ion[acmag] = 0

  * cut gains, on this run's frequencies
  let t = {$plot_t}.t
  let tw = {$plot_t}.tw
  let ts = {$plot_ts}.ts
  let tf = {$plot_tf}.tf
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

* hold, next stage's switch still closed: a DC point cannot hold GP at its
* tracked value, so the common-mode loop in hold is judged from a 10 uA
* common-mode step in each output 0.5 us into a long hold; the margin is
* estimated from the overshoot of a second-order response
tran 1n 3u
let cm = (v(op)+v(on))/2
meas tran cmbase find cm at=1.49u
meas tran cmc_hold_v find v(xdut.cmc) at=1.49u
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
