* wake-up sequencer as RTL in Icarus through d_cosim, for the benches whose
* logic only releases the circuit. The mapped cells are half of the MOSFETs
* of a whole-circuit deck and most of its load time. The cells that drive
* FGRST, OUTSEL and INSEL stay transistors, because their edges into the
* switch gates set the charge that the floating gates keep. d_cosim takes
* the first node of a vector as its highest bit.
.subckt righolt_seq clkq pd fast fgrst outsel insel ready VDD VSS
Ain [clkq pd fast] [clkq_d pd_d fast_d] righolt_seq_in
Aseq [clkq_d pd_d fast_d] [phase0_d late_d inselb_d ready_d] righolt_seq_rtl
Aphase0 [phase0_d] [phase0] righolt_seq_low
Alate [late_d] [outsel_late] righolt_seq_low
Ainselb [inselb_d] [inselb] righolt_seq_high
Aready [ready_d] [ready] righolt_seq_ready

* output cells as in the mapped netlist (insel is a dfrtp_1's Q, whose
* output stage is an inv_1)
Xfgrst phase0 VSS VSS VDD VDD fgrst sky130_fd_sc_hd__inv_1
Xoutsel phase0 outsel_late VSS VSS VDD VDD outsel sky130_fd_sc_hd__and2_1
Xinsel inselb VSS VSS VDD VDD insel sky130_fd_sc_hd__inv_1

* input pins of the mapped cells (tt Liberty)
Cclkq clkq VSS 23.2f
Cpd pd VSS 2.3f
Cfast fast VSS 6.3f

* The bridges' default delays of 1 ns each put FGRST's fall 2 ns late in
* its track phase and moved the held offset by 0.07 mV. d_cosim keeps
* 0.25 ns, about a flip-flop's clock-to-output time at tt, because a shorter
* delay let ngspice step back behind Icarus's time and stop the run.
.model righolt_seq_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p
.model righolt_seq_rtl d_cosim delay=0.25n simulation="ivlng" sim_args=["$ROOT/build/rtl/righolt_seq.vvp"]

* each output holds its reset level until the RTL's first event
.model righolt_seq_low dac_bridge out_low=0 out_high={vdd} out_undef=0 t_rise=0.1n t_fall=0.1n
.model righolt_seq_high dac_bridge out_low=0 out_high={vdd} out_undef={vdd} t_rise=0.1n t_fall=0.1n
* READY drives no analog node, so its nor3_1 is a ramp of the same speed
.model righolt_seq_ready dac_bridge out_low=0 out_high={vdd} out_undef=0 t_rise=0.11n t_fall=0.11n
.ends righolt_seq
