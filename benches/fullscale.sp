* righolt fullscale: +0.8 V then -0.8 V differential, slow range at 2 MHz
.include ../circuits/righolt.spice
.include seq_rtl.spice
.include fixture.spice

.param tclk = 500n
.param trel = {2*tclk + 2n}
.param tswap = {8*tclk}

Vdd VDD 0 {vdd}
Vclk CLKS 0 pulse(0 {vdd} 0 0.2n 0.2n {tclk/2-0.2n} {tclk})
Vfast FASTS 0 0
Vpd PDS 0 pwl(0 {vdd} {trel} {vdd} {trel+0.2n} 0)

* the wake acquires +0.8 V, and READY rises two periods before tswap
Vinp SP 0 pwl(0 1.3 {tswap} 1.3 {tswap+0.2n} 0.5)
Vinn SN 0 pwl(0 0.5 {tswap} 0.5 {tswap+0.2n} 1.3)

Xbench SP SN CLKS FASTS PDS OUTP OUTN CAPP CAPN HOLD READY VDD righolt_fixture

.save v(capp) v(capn) v(hold) v(ready) v(sp) v(sn)
* the largest step is a fixed fraction of the clock: 0.2 ns in the fast
* range, 1 ns in the slow one
.options klu
.tran 0.1n {10*tclk + 5n} 0 {tclk/500}

.control
set num_threads=1
run
let cap = v(capp)-v(capn)
let hold = v(hold)
let ready = v(ready)
let ind = v(sp)-v(sn)
set wr_singlescale
set wr_vecnames
wrdata run.dat cap hold ready ind
.endc
.end
