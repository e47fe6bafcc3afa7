// the sequencer's RTL for ngspice's d_cosim, with one input and one output
// vector; each output lags its clock edge by the mapped cell's delay at tt,
// less half of the ramp that its bridge adds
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

  assign #0.21 out[3] = fgrst;
  assign #0.18 out[2] = outsel;
  assign #0.10 out[1] = insel;
  assign #0.34 out[0] = ready;

endmodule
