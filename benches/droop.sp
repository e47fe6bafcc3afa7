* righolt droop: a full-scale level held at the input while the floating gates relax, clock stopped in track
.include ../circuits/righolt.spice
.include ../build/rtl/righolt_seq.spice
.include fixture.spice

.param tclk = 100n
.param trel = {2*tclk + 2n}
.param clocks = 20

* ngspice's default gmin of 1e-12 S across every junction outweighs the
* pseudo-resistors (about 1e-14 S near zero bias) and would set the drift
* itself; at 1e-15 S the figures at tt are within 10% of those at 1e-18 S.
* Gear integration, because with this gmin the trapezoidal rule stalled in
* a sequencer cell during the wake-up at ff_cold
.option gmin=1e-15 method=gear

Vdd VDD 0 {vdd}
* CLK stays high after the last pulse, so the loop tracks from then on and
* the run can take steps of seconds
Vclk CLKS 0 pulse({vdd} 0 {tclk/2} 0.2n 0.2n {tclk/2-0.2n} {tclk} {clocks})
Vfast FASTS 0 {fast*vdd}
Vpd PDS 0 pwl(0 {vdd} {trel} {vdd} {trel+0.2n} 0)
Vinp SP 0 1.3
Vinn SN 0 0.5

Xbench SP SN CLKS FASTS PDS OUTP OUTN CAPP CAPN HOLD READY VDD righolt_fixture

.save v(outp) v(outn) v(ready) v(xbench.xdut.xanalog.fg1p) v(xbench.xdut.xanalog.fg1n)
+ v(xbench.xdut.xanalog.fg2p) v(xbench.xdut.xanalog.fg2n)
.tran 1n 1000 0 1

.control
set num_threads=1
run
let outd = v(outp)-v(outn)
let outcm = (v(outp)+v(outn))/2
let ready = v(ready)
let fg1 = v(xbench.xdut.xanalog.fg1p)-v(xbench.xdut.xanalog.fg1n)
let fg2 = v(xbench.xdut.xanalog.fg2p)-v(xbench.xdut.xanalog.fg2n)
set wr_singlescale
set wr_vecnames
wrdata run.dat outd outcm ready fg1 fg2

* the level tracked 10 us in, long after READY and the last clock
meas tran held_v find outd at=10u
meas tran held_cm_v find outcm at=10u
let percent = abs(outd/held_v-1)*100
let drift = (outd-held_v)*1000
let driftcm = (outcm-held_cm_v)*1000
meas tran droop_s when percent=0.1 td=10u rise=1
meas tran drift_mv_1ms find drift at=1m
meas tran drift_mv_1s find drift at=1
meas tran drift_mv_10s find drift at=10
meas tran drift_mv_1000s find drift at=1000
meas tran cm_drift_mv_1s find driftcm at=1
meas tran cm_drift_mv_1000s find driftcm at=1000
.endc
.end
