`timescale 1ns / 1ps

module seq_tb;

  // outputs settle well within SETTLE after an edge or an input change, in
  // the RTL and in the mapped cells' unit-delay models
  localparam real SETTLE = 5.0;
  localparam real GUARD = 2.0;
  localparam integer MAX_CLOCKS = 100000;
  localparam integer EPISODES = 400;

  logic clkq = 1'b0;
  logic pd = 1'b1;
  logic fast = 1'b0;
  wire  fgrst, outsel, insel, ready;

  righolt_seq dut (
    .clkq(clkq), .pd(pd), .fast(fast),
    .fgrst(fgrst), .outsel(outsel), .insel(insel), .ready(ready)
  );

  real    half = 50.0;
  real    last_event = -1000.0;
  integer failures = 0;
  integer checks = 0;
  integer seed = 1862;
  bit     done = 1'b0;

  // reference model
  integer model_count = 0;
  integer model_released = 0;
  logic   model_sample = 1'b0;
  logic   model_synced = 1'b0;
  logic   model_stored = 1'b0;
  logic   model_changed = 1'b0;
  logic   model_armed = 1'b0;

  always @(posedge clkq or posedge pd) begin
    if (pd) begin
      model_count = 0;
      model_released = 0;
      model_sample = 1'b0;
      model_synced = 1'b0;
      model_stored = 1'b0;
      model_changed = 1'b0;
    end else begin
      if (model_count > 0 && model_synced != model_stored) begin
        model_count = 0;
        model_changed = 1'b1;
      end else if (model_released == 2 && model_count < 6) begin
        model_count = model_count + 1;
      end
      model_stored = model_synced;
      model_synced = model_sample;
      model_sample = fast;
      if (model_released < 2) model_released = model_released + 1;
    end
  end

  always @(negedge clkq or posedge pd) begin
    if (pd) model_armed = 1'b0;
    else    model_armed = model_count > 0;
  end

  wire expect_fgrst  = model_count == 0;
  wire expect_outsel = model_count > 0 && model_armed;
  wire expect_insel  = model_count > 1;
  wire expect_ready  = fast == model_stored && model_count >= (model_changed ? 6 : 4);

  // checks
  task automatic fail(input string message);
    failures = failures + 1;
    if (failures <= 20)
      $display("FAIL at %0.2f ns: %s", $realtime, message);
  endtask

  task automatic compare(input string where);
    if ($realtime - last_event >= SETTLE) begin
      checks = checks + 1;
      if ({fgrst, outsel, insel, ready} !== {expect_fgrst, expect_outsel, expect_insel, expect_ready})
        fail($sformatf("%s: fgrst outsel insel ready %b%b%b%b, model %b%b%b%b (count %0d)",
                       where, fgrst, outsel, insel, ready,
                       expect_fgrst, expect_outsel, expect_insel, expect_ready, model_count));
`ifndef GATES
      checks = checks + 1;
      if (dut.phase !== 6'((1 << model_count) - 1))
        fail($sformatf("%s: phase %b, model count %0d", where, dut.phase, model_count));
`endif
    end
  endtask

  task automatic expect_outputs(input string where, input logic f, o, i, r);
    checks = checks + 1;
    if ({fgrst, outsel, insel, ready} !== {f, o, i, r})
      fail($sformatf("%s: fgrst outsel insel ready %b%b%b%b, expected %b%b%b%b",
                     where, fgrst, outsel, insel, ready, f, o, i, r));
  endtask

  // clock, with the model compared just after and just before every edge
  initial begin : clock
    integer cycle;
    #(half);
    for (cycle = 0; cycle < MAX_CLOCKS && !done; cycle = cycle + 1) begin
      clkq = 1'b1;
      last_event = $realtime;
      #(SETTLE) compare("after rise");
      #(half - SETTLE - GUARD) compare("before fall");
      #(GUARD) clkq = 1'b0;
      last_event = $realtime;
      #(SETTLE) compare("after fall");
      #(half - SETTLE - GUARD) compare("before rise");
      #(GUARD);
    end
    if (!done) begin
      fail("clock limit reached before the last case");
      report();
    end
  end

  // stimulus
  task automatic drive_pd(input logic value);
    pd = value;
    last_event = $realtime;
    fork
      #(SETTLE) compare("after pd");
    join_none
  endtask

  task automatic drive_fast(input logic value);
    fast = value;
    last_event = $realtime;
    fork
      #(SETTLE) compare("after fast");
    join_none
  endtask

  task automatic after_rise(input real offset);
    @(posedge clkq);
    #(offset);
  endtask

  task automatic clocks(input integer count);
    repeat (count) @(posedge clkq);
  endtask

  // edges counted from the event that starts the run: the old run's outputs
  // stand until edge restart (ready already low), the gates are reset until
  // edge free, and ready rises at edge ready_edge
  task automatic follow(input string name, input integer restart, input integer free,
                        input integer ready_edge, input integer edges);
    integer n;
    logic   old_run;
    for (n = 1; n <= edges; n = n + 1) begin
      old_run = n < restart;
      @(posedge clkq);
      #(SETTLE);
      expect_outputs($sformatf("%s, rising edge %0d", name, n),
                     !old_run && n < free, old_run || n > free, old_run || n > free,
                     n >= ready_edge);
      @(negedge clkq);
      #(SETTLE);
      checks = checks + 1;
      if (outsel !== (old_run || n >= free))
        fail($sformatf("%s, falling edge after %0d: outsel %b", name, n, outsel));
    end
  endtask

  task automatic power_down(input integer count);
    if (!pd) begin
      #(1.3);
      drive_pd(1'b1);
    end
    clocks(count);
  endtask

  function automatic real random_offset();
    random_offset = 2.0 * half * (($unsigned($random(seed)) % 1000) + 0.5) / 1000.0;
  endfunction

  task automatic report();
    $display("failed %0d of %0d checks", failures, checks);
    $display("failures = %0d", failures);
    $finish;
  endtask

  initial begin : cases
    integer k, m, j, action, episode;
    real offset;

    // release at forty phases of the clock, in both ranges
    power_down(3);
    for (k = 0; k < 80; k = k + 1) begin
      power_down(2);
      fast = k % 2;
      after_rise((k % 40 + 0.5) * 2.0 * half / 40.0);
      drive_pd(1'b0);
      follow($sformatf("release at phase %0d of 40", k % 40), 0, 3, 6, 8);
    end

    // pd pulses shorter than a clock, while ready
    for (k = 0; k < 12; k = k + 1) begin
      after_rise(3.0 + k * 7.0);
      drive_pd(1'b1);
      #(2.0 + k * 8.0);
      drive_pd(1'b0);
      follow($sformatf("pd pulse of %0.1f ns", 2.0 + k * 8.0), 0, 3, 6, 8);
    end

    // pd asserted during the sequence, for part of a clock or up to two
    for (m = 0; m < 9; m = m + 1) begin
      for (j = 0; j < 3; j = j + 1) begin
        power_down(2);
        after_rise(11.0 + 13.0 * m);
        drive_pd(1'b0);
        clocks(m);
        #(7.0 + 29.0 * j);
        drive_pd(1'b1);
        if (j > 0) clocks(j);
        #(19.0);
        drive_pd(1'b0);
        follow($sformatf("pd after edge %0d, held %0d clocks", m, j), 0, 3, 6, 8);
      end
    end

    // fast changed while powered down and before the first edge: no rerun
    for (k = 0; k < 8; k = k + 1) begin
      power_down(2);
      after_rise(20.0);
      drive_fast(!fast);
      after_rise(10.0 + 10.0 * k);
      drive_pd(1'b0);
      if (k % 2) begin
        #(1.0);
        drive_fast(!fast);
      end
      follow($sformatf("fast changed before release, case %0d", k), 0, 3, 6, 8);
    end

    // fast changed during the sequence: ready nine edges after the change
    for (m = 1; m < 6; m = m + 1) begin
      for (k = 0; k < 3; k = k + 1) begin
        power_down(2);
        after_rise(33.0);
        drive_pd(1'b0);
        clocks(m);
        #(3.0 + 41.0 * k);
        drive_fast(!fast);
        #(SETTLE);
        expect_outputs("ready just after a change", fgrst, outsel, insel, 1'b0);
        for (j = 1; j <= 11; j = j + 1) begin
          @(posedge clkq);
          #(SETTLE);
          checks = checks + 1;
          if (ready !== (j >= 9))
            fail($sformatf("fast changed after edge %0d: ready %b at edge %0d", m, ready, j));
        end
      end
    end

    // fast changed while ready, twice, then a new release
    for (k = 0; k < 8; k = k + 1) begin
      power_down(2);
      after_rise(7.0 + 11.0 * k);
      drive_pd(1'b0);
      clocks(8);
      #(1.5 + 12.0 * k);
      drive_fast(!fast);
      #(SETTLE);
      expect_outputs("ready at once after a change", 1'b0, 1'b1, 1'b1, 1'b0);
      follow("first change while ready", 3, 4, 9, 11);
      #(4.0 + 9.0 * k);
      drive_fast(!fast);
      follow("second change while ready", 3, 4, 9, 11);
      power_down(1);
      #(23.0);
      drive_pd(1'b0);
      follow("release after a change", 0, 3, 6, 8);
    end

    // random episodes against the model, in both clock ranges
    for (episode = 0; episode < EPISODES; episode = episode + 1) begin
      power_down(1);
      half = ($unsigned($random(seed)) % 2) ? 50.0 : 250.0;
      clocks(2);
      fast = $random(seed);
      after_rise(random_offset());
      drive_pd(1'b0);
      for (k = 0; k < 12; k = k + 1) begin
        clocks($unsigned($random(seed)) % 5);
        after_rise(random_offset());
        action = $unsigned($random(seed)) % 20;
        if (action < 7) begin
          drive_fast(!fast);
        end else if (action < 10) begin
          drive_fast(!fast);
          #(random_offset() / 2.0);
          drive_fast(!fast);
        end else if (action < 12) begin
          drive_pd(1'b1);
          #(random_offset() / 2.0);
          drive_pd(1'b0);
        end else if (action < 13) begin
          drive_pd(1'b1);
          clocks(1 + $unsigned($random(seed)) % 3);
          #(random_offset() / 2.0);
          drive_pd(1'b0);
        end
      end
      clocks(10);
    end

    done = 1'b1;
    report();
  end

endmodule
