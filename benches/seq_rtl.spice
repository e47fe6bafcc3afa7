* wake-up sequencer as RTL in Icarus through d_cosim, for the benches whose
* logic only releases the circuit. The mapped cells are half of the MOSFETs
* of a whole-circuit deck and more than half of its load time. d_cosim takes
* the first node of a vector as its highest bit.
.subckt righolt_seq clkq pd fast fgrst outsel insel ready VDD VSS
Ain [clkq pd fast] [clkq_d pd_d fast_d] righolt_seq_in
Aseq [clkq_d pd_d fast_d] [fgrst_d outsel_d insel_d ready_d] righolt_seq_rtl
Afgrst [fgrst_d] [fgrst] righolt_seq_fgrst
Aoutsel [outsel_d] [outsel] righolt_seq_outsel
Ainsel [insel_d] [insel] righolt_seq_insel
Aready [ready_d] [ready] righolt_seq_ready

* input pins of the mapped cells (tt Liberty)
Cclkq clkq VSS 23.2f
Cpd pd VSS 2.3f
Cfast fast VSS 6.3f

.model righolt_seq_in adc_bridge in_low={vdd/2} in_high={vdd/2}
.model righolt_seq_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/righolt_seq.vvp"]

* full-swing ramps with the 10 to 90% times of the mapped outputs at tt
* (inv_1, and2_1, dfrtp_1 and nor3_1 into their loads)
.model righolt_seq_fgrst dac_bridge out_low=0 out_high={vdd} t_rise=0.59n t_fall=0.59n
.model righolt_seq_outsel dac_bridge out_low=0 out_high={vdd} t_rise=1.17n t_fall=1.17n
.model righolt_seq_insel dac_bridge out_low=0 out_high={vdd} t_rise=0.86n t_fall=0.86n
.model righolt_seq_ready dac_bridge out_low=0 out_high={vdd} t_rise=0.11n t_fall=0.11n
.ends righolt_seq
