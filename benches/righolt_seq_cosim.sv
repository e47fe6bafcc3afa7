// the sequencer's RTL for ngspice's d_cosim, with one input and one output
// vector; it gives the next state of the flip-flops that stay transistors
// and READY
`timescale 1ns/1ps
module righolt_seq_cosim (
  input  logic [2:0] in,
  output logic [2:0] out
);

  logic fgrst, outsel, insel, ready;

  righolt_seq seq (
    .clkq(in[2]), .pd(in[1]), .fast(in[0]),
    .fgrst(fgrst), .outsel(outsel), .insel(insel), .ready(ready)
  );

  // D of phase[0] and of phase[1] (insel); READY's nor3_1 is a little
  // slower than a flip-flop
  assign out[2] = ~seq.rerun & seq.release_sync[1];
  assign out[1] = ~seq.rerun & seq.phase[0];
  assign #0.09 out[0] = ready;

endmodule
