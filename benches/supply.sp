* righolt supply: mean VDD current over whole periods, full-scale sine
.include ../circuits/righolt.spice
.include ../build/rtl/righolt_seq.spice
.include fixture.spice

.param tclk = {fast > 0.5 ? 100n : 500n}
.param trel = {2*tclk + 2n}
.param fin = {7/(64*tclk)}

Vdd VDD 0 {vdd}
Vclk CLKS 0 pulse(0 {vdd} 0 0.2n 0.2n {tclk/2-0.2n} {tclk})
Vfast FASTS 0 {fast*vdd}
Vpd PDS 0 pwl(0 {vdd} {trel} {vdd} {trel+0.2n} 0)
Vinp SP 0 sin(0.9 0.4 {fin})
Vinn SN 0 sin(0.9 -0.4 {fin})

Xbench SP SN CLKS FASTS PDS OUTP OUTN CAPP CAPN HOLD READY VDD righolt_fixture

.save i(vdd) v(clks)
* the largest step is a fixed fraction of the clock: 0.2 ns in the fast
* range, 1 ns in the slow one
.tran 0.1n {20*tclk} 0 {tclk/500}

.control
set num_threads=1
run
let half = vecmax(v(clks))/2
meas tran t1 when v(clks)=$&half rise=12
meas tran t2 when v(clks)=$&half rise=20
meas tran idd avg i(vdd) from=$&t1 to=$&t2
let idd_ma = -idd*1000
echo "idd_ma = $&idd_ma"
.endc
.end
