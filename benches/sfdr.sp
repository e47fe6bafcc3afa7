* righolt sfdr: 64 held samples of a full-scale sine at bin 7, fast range
.include ../circuits/righolt.spice
.include seq_rtl.spice
.include fixture.spice

.param tclk = 100n
.param trel = {2*tclk + 2n}
.param fin = {7/(64*tclk)}

Vdd VDD 0 {vdd}
Vclk CLKS 0 pulse(0 {vdd} 0 0.2n 0.2n {tclk/2-0.2n} {tclk})
Vfast FASTS 0 {vdd}
Vpd PDS 0 pwl(0 {vdd} {trel} {vdd} {trel+0.2n} 0)
Vinp SP 0 sin(0.9 0.4 {fin})
Vinn SN 0 sin(0.9 -0.4 {fin})

Xbench SP SN CLKS FASTS PDS OUTP OUTN CAPP CAPN HOLD READY VDD righolt_fixture

.save v(capp) v(capn) v(hold) v(ready)
.options klu
.tran 0.1n {76*tclk + 5n} 0 0.2n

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
