* wake-up sequencer as RTL in Icarus through d_cosim, for the benches whose
* logic only releases the circuit. The mapped cells are half of the MOSFETs
* of a whole-circuit deck and most of its load time. The flip-flops and
* gates that drive FGRST, OUTSEL and INSEL stay transistors on CLKQ, because
* the timing and edges of those pins in their track phase set the charge
* that the floating gates keep and the output common mode that follows;
* the RTL gives only their D inputs, long before each clock edge.
.subckt righolt_seq clkq pd fast fgrst outsel insel ready VDD VSS
Ain [clkq pd fast] [clkq_d pd_d fast_d] righolt_seq_in
Aseq [clkq_d pd_d fast_d] [phase0_next_d insel_next_d ready_d] righolt_seq_rtl
Anext0 [phase0_next_d] [phase0_next] righolt_seq_bridge
Anext1 [insel_next_d] [insel_next] righolt_seq_bridge
Aready [ready_d] [ready] righolt_seq_bridge

* output flip-flops and gates as in the mapped netlist
Xreset pd VSS VSS VDD VDD reset_b sky130_fd_sc_hd__inv_1
Xphase0 clkq phase0_next reset_b VSS VSS VDD VDD phase0 sky130_fd_sc_hd__dfrtp_1
Xlate clkq phase0 reset_b VSS VSS VDD VDD outsel_late sky130_fd_sc_hd__dfrtn_1
Xinsel clkq insel_next reset_b VSS VSS VDD VDD insel sky130_fd_sc_hd__dfrtp_1
Xfgrst phase0 VSS VSS VDD VDD fgrst sky130_fd_sc_hd__inv_1
Xoutsel phase0 outsel_late VSS VSS VDD VDD outsel sky130_fd_sc_hd__and2_1

* clock pins of the other ten flip-flops and FAST's two pins (tt Liberty)
Cclkq clkq VSS 17.9f
Cfast fast VSS 6.3f

* d_cosim takes the first node of a vector as its highest bit. The
* bridges' default delay of 1 ns each is cut on the input side, and d_cosim
* keeps 0.25 ns, because a shorter delay let ngspice step back behind
* Icarus's time and stop the run. Each output holds its reset level until
* the RTL's first event.
.model righolt_seq_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p
.model righolt_seq_rtl d_cosim delay=0.25n simulation="ivlng" sim_args=["$ROOT/build/rtl/righolt_seq.vvp"]
.model righolt_seq_bridge dac_bridge out_low=0 out_high={vdd} out_undef=0 t_rise=0.1n t_fall=0.1n
.ends righolt_seq
