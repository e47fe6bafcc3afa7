* righolt step: 1 V differential step arriving in hold, then a 150 ns track phase
.include ../circuits/righolt.spice
.include seq_rtl.spice
.include fixture.spice

.param tclk = 100n
.param trel = {2*tclk + 2n}

Vdd VDD 0 {vdd}
Vc1 C1 0 pulse(0 {vdd} 0 0.2n 0.2n {tclk/2-0.2n} {tclk})
Vc2 C2 0 pulse(0 {vdd} {11.5*tclk} 0.2n 0.2n {tclk-0.2n} {100*tclk})
Bclk CLKS 0 v = max(v(c1), v(c2))
Vfast FASTS 0 {vdd}
Vpd PDS 0 pwl(0 {vdd} {trel} {vdd} {trel+0.2n} 0)
Vinp SP 0 pwl(0 0.65 {10.75*tclk} 0.65 {10.75*tclk+0.2n} 1.15)
Vinn SN 0 pwl(0 1.15 {10.75*tclk} 1.15 {10.75*tclk+0.2n} 0.65)

Xbench SP SN CLKS FASTS PDS OUTP OUTN CAPP CAPN HOLD READY VDD righolt_fixture

.save v(capp) v(capn) v(outp) v(outn) v(hold) v(ready) v(xbench.xdut.xanalog.phi)
.options klu
.tran 0.05n {14*tclk} 0 0.1n

.control
set num_threads=1
run
let cap = v(capp)-v(capn)
let outd = v(outp)-v(outn)
let hold = v(hold)
let ready = v(ready)
let phi = v(xbench.xdut.xanalog.phi)
let outcm = (v(outp)+v(outn))/2
set wr_singlescale
set wr_vecnames
wrdata run.dat cap outd hold ready phi outcm
.endc
.end
