// the sequencer's RTL for ngspice's d_cosim, with one input and one output
// vector; the outputs are the flip-flop nets that feed the mapped output
// cells, which d_cosim delays by a flip-flop's clock-to-output time
`timescale 1ns/1ps
module righolt_seq_cosim (
  input  logic [2:0] in,
  output logic [3:0] out
);

  logic fgrst, outsel, insel, ready;

  righolt_seq seq (
    .clkq(in[2]), .pd(in[1]), .fast(in[0]),
    .fgrst(fgrst), .outsel(outsel), .insel(insel), .ready(ready)
  );

  // phase[0], outsel's late flop, insel's flop before its output inverter,
  // and ready, whose nor3_1 is a little slower than a flop
  assign out[3] = seq.phase[0];
  assign out[2] = seq.outsel_late;
  assign out[1] = ~insel;
  assign #0.09 out[0] = ready;

endmodule
