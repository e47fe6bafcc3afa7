* righolt wake: supply ramp with PD high, release, 40 clocks of power-down, second release, fast range
.include ../circuits/righolt.spice
.include ../build/rtl/righolt_seq.spice
.include fixture.spice

.param tclk = 100n
.param trel = {12*tclk + 2n}
* the first wake-up keeps its 30 clocks before PD rises again
.param tpd = {trel + 30*tclk}
* CMC and the outputs drift towards a rail while PD is high
.param trel2 = {tpd + 40*tclk}

Vdd VDD 0 pwl(0 0 {10*tclk} {vdd})
Vclk CLKS 0 pulse(0 {vdd} 0 0.2n 0.2n {tclk/2-0.2n} {tclk})
Vfast FASTS 0 pwl(0 0 {10*tclk} {vdd})
Vpd PDS 0 pwl(0 0 {10*tclk} {vdd} {trel} {vdd} {trel+0.2n} 0 {tpd} 0 {tpd+0.2n} {vdd}
+ {trel2} {vdd} {trel2+0.2n} 0)
Vinp SP 0 1.15
Vinn SN 0 0.65

Xbench SP SN CLKS FASTS PDS OUTP OUTN CAPP CAPN HOLD READY VDD righolt_fixture

.save v(capp) v(capn) v(outp) v(outn) v(hold) v(ready) v(xbench.xdut.clkq) v(pds)
* the figures are read at clock edges and counted in whole clocks; a
* largest step of 0.5 ns instead of 0.2 ns gave the same wake time and
* ready count at tt, ss_cold and ff_hot, and common-mode errors within
* 0.08 mV at tt and ss_cold and 0.56 mV at ff_hot (design failures, CI
* time), at less than half the CPU time
.options klu
.tran 0.1n {trel2 + 30*tclk} 0 0.5n

.control
set num_threads=1
run
let cap = v(capp)-v(capn)
let hold = v(hold)
let ready = v(ready)
let outcm = (v(outp)+v(outn))/2
let clkq = v(xbench.xdut.clkq)
let pd = v(pds)
set wr_singlescale
set wr_vecnames
wrdata run.dat cap hold ready outcm clkq pd
.endc
.end
