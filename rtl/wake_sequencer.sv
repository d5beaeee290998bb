module wake_sequencer (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       pd,
  input  logic [2:0] wake_cycles,
  output logic       ready,
  output logic       clamp,
  output logic       header_enable
);

  logic       pd_sampled;
  logic       header_held;
  logic       wake_done;
  logic [2:0] count;
  logic [2:0] target;
  logic       clock_enable;
  logic       clock_enable_latched;
  logic       gated_clk;

  // pd flop, always clocked
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) pd_sampled <= 1'b1;
    else        pd_sampled <= pd;

  // clock gate
  // The gated flops work on the falling edge, so the gated clock idles high and
  // the enable latch is open while clk is high.
  assign clock_enable = !pd_sampled || header_held;

  always_latch
    if (clk) clock_enable_latched = clock_enable;

  assign gated_clk = clk || !clock_enable_latched;

  // wake count
  assign target = (wake_cycles == 3'd0) ? 3'd1 : wake_cycles;

  always_ff @(negedge gated_clk or negedge rst_n)
    if (!rst_n) begin
      header_held <= 1'b0;
      wake_done   <= 1'b0;
      count       <= 3'd0;
    end else if (pd_sampled) begin
      header_held <= 1'b0;
      wake_done   <= 1'b0;
      count       <= 3'd0;
    end else begin
      header_held <= 1'b1;
      if (!wake_done) begin
        count     <= count + 3'd1;
        wake_done <= (count + 3'd1) >= target;
      end
    end

  // outputs
  // Each output combines a rising-edge flop with a falling-edge flop, and the
  // other input always holds the controlling value when one changes, so none can glitch.
  assign ready         = wake_done && !pd_sampled;
  assign clamp         = !ready;
  assign header_enable = header_held || !pd_sampled;

endmodule
