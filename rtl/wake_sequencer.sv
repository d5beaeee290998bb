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
  logic       gated_clk;

  // pd flop, always clocked
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) pd_sampled <= 1'b1;
    else        pd_sampled <= pd;

  // clock gate
  // The kit's integrated gate runs on the inverted clock, so that the flow and STA
  // treat it as a clock gate. Its latch is open while clk is high, gated_clk idles
  // low, and the gated flops act at the falling edge of clk.
  // The gate opens only while the count runs or is still to be cleared. Awake with the
  // count done, or asleep with it cleared, the gated flops hold and their clock stays still.
  assign clock_enable = pd_sampled ? header_held : !wake_done;

  sky130_fd_sc_hd__dlclkp_1 clock_gate (
    .CLK  (!clk),
    .GATE (clock_enable),
    .GCLK (gated_clk)
  );

  // wake count
  assign target = (wake_cycles == 3'd0) ? 3'd1 : wake_cycles;

  always_ff @(posedge gated_clk or negedge rst_n)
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
  // Each output combines a flop of the rising clk edge with one of the falling
  // edge, and the other input always holds the controlling value when one
  // changes, so none can glitch.
  assign ready         = wake_done && !pd_sampled;
  assign clamp         = !ready;
  assign header_enable = header_held || !pd_sampled;

endmodule
