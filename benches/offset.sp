* righolt offset: held output for a zero input, pedestal included
.include ../circuits/righolt.spice
.include seq_rtl.spice
.include fixture.spice

.param tclk = {fast > 0.5 ? 100n : 500n}
.param trel = {2*tclk + 2n}

Vdd VDD 0 {vdd}
Vclk CLKS 0 pulse(0 {vdd} 0 0.2n 0.2n {tclk/2-0.2n} {tclk})
Vfast FASTS 0 {fast*vdd}
Vpd PDS 0 pwl(0 {vdd} {trel} {vdd} {trel+0.2n} 0)
Vinp SP 0 0.9
Vinn SN 0 0.9

Xbench SP SN CLKS FASTS PDS OUTP OUTN CAPP CAPN HOLD READY VDD righolt_fixture

.save v(capp) v(capn) v(hold) v(ready)
* the largest step is a fixed fraction of the clock: 0.2 ns in the fast
* range, 1 ns in the slow one
.options klu
.tran 0.1n {11*tclk + 5n} 0 {tclk/500}

.control
set num_threads=1
run
let cap = v(capp)-v(capn)
let hold = v(hold)
let ready = v(ready)
set wr_singlescale
set wr_vecnames
wrdata run.dat cap hold ready
.endc
.end
