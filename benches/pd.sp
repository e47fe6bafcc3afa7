* righolt pd: supply current in power-down with the clock running
.include ../circuits/righolt.spice
.include ../build/rtl/righolt_seq.spice
.include fixture.spice

.param tclk = 100n

Vdd VDD 0 {vdd}
Vclk CLKS 0 pulse(0 {vdd} 0 0.2n 0.2n {tclk/2-0.2n} {tclk})
Vfast FASTS 0 {vdd}
Vpd PDS 0 {vdd}
Vinp SP 0 sin(0.9 0.4 1.09375meg)
Vinn SN 0 sin(0.9 -0.4 1.09375meg)

Xbench SP SN CLKS FASTS PDS OUTP OUTN CAPP CAPN HOLD READY VDD righolt_fixture

.save i(vdd)
.tran 0.1n {10*tclk} 0 0.2n

.control
set num_threads=1
run
meas tran ipd avg i(vdd) from=200n to=1000n
let ipd_ua = -ipd*1e6
echo "ipd_ua = $&ipd_ua"
.endc
.end
