/* hand-written netlist in the style of yosys write_verilog -noattr */

module seq_negedge(clk, rst, d, q);
  input clk;
  wire clk;
  input rst;
  wire rst;
  input d;
  wire d;
  output q;
  wire q;
  wire _0_;
  wire late;
  sky130_fd_sc_hd__inv_1 _1_ (
    .A(rst),
    .Y(_0_)
  );
  sky130_fd_sc_hd__dfrtn_1 _2_ (
    .CLK_N(clk),
    .D(d),
    .Q(late),
    .RESET_B(_0_)
  );
  sky130_fd_sc_hd__and2_1 _3_ (
    .A(d),
    .B(late),
    .X(q)
  );
endmodule
