* righolt range: FAST lowered and raised again while running, DC input
.include ../circuits/righolt.spice
.include ../build/rtl/righolt_seq.spice
.include fixture.spice

* The clock stays at 10 MHz in both ranges. The product runs the slow range
* at 2 MHz, so this gives the slow range five times shorter phases than it
* gets in use, which is the harder case and keeps the run near 3 us.
.param tclk = 100n
.param trel = {2*tclk + 2n}
.param tslow = {10.37*tclk}
.param tback = {20.37*tclk}

Vdd VDD 0 {vdd}
Vclk CLKS 0 pulse(0 {vdd} 0 0.2n 0.2n {tclk/2-0.2n} {tclk})
Vfast FASTS 0 pwl(0 {vdd} {tslow} {vdd} {tslow+0.2n} 0 {tback} 0 {tback+0.2n} {vdd})
Vpd PDS 0 pwl(0 {vdd} {trel} {vdd} {trel+0.2n} 0)
Vinp SP 0 1.15
Vinn SN 0 0.65

Xbench SP SN CLKS FASTS PDS OUTP OUTN CAPP CAPN HOLD READY VDD righolt_fixture

.save v(capp) v(capn) v(outp) v(outn) v(hold) v(ready) v(sp) v(sn) v(fasts)
.tran 0.1n {30*tclk + 5n} 0 0.2n

.control
set num_threads=1
run
let cap = v(capp)-v(capn)
let hold = v(hold)
let ready = v(ready)
let ind = v(sp)-v(sn)
let outp = v(outp)
let outn = v(outn)
let fast = v(fasts)
set wr_singlescale
set wr_vecnames
wrdata run.dat cap hold ready ind outp outn fast
.endc
.end
