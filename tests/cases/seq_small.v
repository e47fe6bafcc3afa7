/* hand-written netlist in the style of yosys write_verilog -noattr */

module seq_small(clk, rst, d, q, qn);
  input clk;
  wire clk;
  input rst;
  wire rst;
  input d;
  wire d;
  output q;
  wire q;
  output qn;
  wire qn;
  wire _0_;
  wire \stage[0] ;
  wire [1:0] pair;
  sky130_fd_sc_hd__inv_1 _1_ (
    .A(rst),
    .Y(_0_)
  );
  sky130_fd_sc_hd__dfrtp_1 _2_ (
    .CLK(clk),
    .D(d),
    .Q(\stage[0] ),
    .RESET_B(_0_)
  );
  sky130_fd_sc_hd__nand2_1 _3_ (
    .A(pair[1]),
    .B(1'h1),
    .Y(qn)
  );
  assign pair[1] = \stage[0] ;
  assign q = pair[1];
endmodule
