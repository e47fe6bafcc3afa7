* righolt func: four-level staircase from power-down release
.include ../circuits/righolt.spice
.include seq_rtl.spice
.include fixture.spice

.param tclk = {fast > 0.5 ? 100n : 500n}
.param trel = {2*tclk + 2n}
.param tstep = {8*tclk}

Vdd VDD 0 {vdd}
Vclk CLKS 0 pulse(0 {vdd} 0 0.2n 0.2n {tclk/2-0.2n} {tclk})
Vfast FASTS 0 {fast*vdd}
Vpd PDS 0 pwl(0 {vdd} {trel} {vdd} {trel+0.2n} 0)

* +0.8, -0.8, +0.3, -0.5 V differential, each for two periods
Vinp SP 0 pwl(0 0.9 {tstep} 0.9 {tstep+0.2n} 1.3 {tstep+2*tclk} 1.3 {tstep+2*tclk+0.2n} 0.5
+ {tstep+4*tclk} 0.5 {tstep+4*tclk+0.2n} 1.05 {tstep+6*tclk} 1.05 {tstep+6*tclk+0.2n} 0.65)
Vinn SN 0 pwl(0 0.9 {tstep} 0.9 {tstep+0.2n} 0.5 {tstep+2*tclk} 0.5 {tstep+2*tclk+0.2n} 1.3
+ {tstep+4*tclk} 1.3 {tstep+4*tclk+0.2n} 0.75 {tstep+6*tclk} 0.75 {tstep+6*tclk+0.2n} 1.15)

Xbench SP SN CLKS FASTS PDS OUTP OUTN CAPP CAPN HOLD READY VDD righolt_fixture

.save v(capp) v(capn) v(outp) v(outn) v(hold) v(ready) v(sp) v(sn)
* the largest step is a fixed fraction of the clock: 0.2 ns in the fast
* range, 1 ns in the slow one
.options klu
.tran 0.1n {tstep+8*tclk+5n} 0 {tclk/500}

.control
set num_threads=1
run
let cap = v(capp)-v(capn)
let outd = v(outp)-v(outn)
let hold = v(hold)
let ready = v(ready)
let ind = v(sp)-v(sn)
let outcm = (v(outp)+v(outn))/2
set wr_singlescale
set wr_vecnames
wrdata run.dat cap outd hold ready ind outcm
.endc
.end
