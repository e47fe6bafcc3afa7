`timescale 1ns / 1ps

module seq_reset_tb;

  localparam real SETTLE = 5.0;

  logic clkq = 1'bx;
  logic pd = 1'bx;
  logic fast = 1'bx;
  wire  fgrst, outsel, insel, ready;

  righolt_seq dut (
    .clkq(clkq), .pd(pd), .fast(fast),
    .fgrst(fgrst), .outsel(outsel), .insel(insel), .ready(ready)
  );

  integer unknown = 0;
  integer failures = 0;
  integer checks = 0;
  integer seed = 4417;

  function automatic logic random_level();
    case ($unsigned($random(seed)) % 4)
      0: random_level = 1'b0;
      1: random_level = 1'b1;
      2: random_level = 1'bx;
      default: random_level = 1'bz;
    endcase
  endfunction

  // every output must be known, and at its power-down level
  task automatic check(input string where);
    logic [3:0] outputs;
    integer bit_index;
    outputs = {fgrst, outsel, insel, ready};
    checks = checks + 1;
    for (bit_index = 0; bit_index < 4; bit_index = bit_index + 1)
      if (outputs[bit_index] !== 1'b0 && outputs[bit_index] !== 1'b1)
        unknown = unknown + 1;
    if (outputs !== 4'b1000) begin
      failures = failures + 1;
      if (failures <= 20)
        $display("FAIL at %0.2f ns, %s: fgrst outsel insel ready %b", $realtime, where, outputs);
    end
  endtask

  initial begin : cases
    integer step, run, edge_count;

    // power-up: every register unknown, clock and fast unknown. pd rises
    // from unknown as it does while VDD ramps, because the RTL's reset acts
    // on an edge where the cells' acts on a level.
    #(1.0) pd = 1'b1;
    #(SETTLE) check("power-up");

    // clock and fast random or unknown while pd is held
    for (step = 0; step < 400; step = step + 1) begin
      clkq = random_level();
      fast = random_level();
      #(1.0 + $unsigned($random(seed)) % 20);
      if (step % 4 == 3) check($sformatf("random step %0d", step));
    end

    // pd asserted at every point of a clean run, with clock and fast then unknown
    for (run = 0; run < 24; run = run + 1) begin
      clkq = 1'b0;
      fast = run % 2;
      #(20.0) pd = 1'b0;
      for (edge_count = 0; edge_count < run % 12; edge_count = edge_count + 1) begin
        #(50.0) clkq = 1'b1;
        if (edge_count == 6) fast = !fast;
        #(50.0) clkq = 1'b0;
      end
      #(10.0 + run);
      pd = 1'b1;
      clkq = 1'bx;
      fast = 1'bx;
      #(SETTLE) check($sformatf("pd after %0d edges", run % 12));
      clkq = random_level();
      fast = random_level();
      #(SETTLE) check($sformatf("pd after %0d edges, inputs random", run % 12));
    end

    $display("%0d unknown outputs and %0d wrong levels in %0d checks", unknown, failures, checks);
    $display("unknown_outputs = %0d", unknown);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
