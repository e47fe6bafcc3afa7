module righolt_seq (
  input  logic clkq,
  input  logic pd,
  input  logic fast,
  output logic fgrst,
  output logic outsel,
  output logic insel,
  output logic ready
);

  logic [1:0] release_sync;
  logic [1:0] fast_sync;
  logic       fast_stored;
  // thermometer code, bit 0 ends fgrst, bit 1 raises insel, bit 3 raises
  // ready after a release and bit 5 after a range change
  logic [5:0] phase;
  logic       rerun;
  logic       changed;

  assign rerun = phase[0] & (fast_sync[1] ^ fast_stored);

  always_ff @(posedge clkq or posedge pd) begin
    if (pd) begin
      release_sync <= '0;
      fast_sync    <= '0;
      fast_stored  <= 1'b0;
      phase        <= '0;
      changed      <= 1'b0;
    end else begin
      release_sync <= {release_sync[0], 1'b1};
      fast_sync    <= {fast_sync[0], fast};
      // the stored value can follow every edge, because any difference
      // after fgrst has fallen also clears phase
      fast_stored  <= fast_sync[1];
      phase        <= rerun ? '0 : {phase[4:0], release_sync[1]};
      changed      <= changed | rerun;
    end
  end

  // outsel follows fgrst's fall by half a clock and drops with it at once
  logic outsel_late;

  always_ff @(negedge clkq or posedge pd) begin
    if (pd) outsel_late <= 1'b0;
    else    outsel_late <= phase[0];
  end

  assign fgrst  = ~phase[0];
  assign outsel = outsel_late & phase[0];
  assign insel  = phase[1];

  // the raw pin drops ready at once, ahead of the synchroniser; after a
  // range change ready waits two clocks more, because the slow range run
  // from a fast clock keeps about a sixth of its error from clock to clock
  assign ready = (changed ? phase[5] : phase[3]) & (fast == fast_stored);

endmodule
