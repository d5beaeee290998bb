`timescale 1ns/1ps

module sequencer_tb;

  localparam real PERIOD_NS = 10.0;
  // The kit's functional cells may delay ready by one unit (1 ns) after its clock edge.
  localparam real LATENCY_NS = 1.5;
  localparam real EARLY_NS = 0.1;

  logic        clk = 0;
  logic        en = 0, we = 0, pd = 0, rst_n;
  logic [3:0]  addr = 0;
  logic [15:0] d = 0;
  logic [2:0]  wake_cycles = 3'd3;
  logic        code = 0, truncate = 0;
  logic [15:0] q;
  logic        ready;

  chroma_lb_model #(.CORNER("tt")) dut (.*);

  always #(PERIOD_NS / 2) clk = !clk;

  initial begin
    #(200000.0);
    $fatal(1, "sequencer_tb ran past 200 us");
  end

  // checks
  int checks, failures;

  task automatic check(input bit passed, input string what);
    checks++;
    if (!passed) begin
      failures++;
      $display("fail at %.3f ns: %0s", $realtime, what);
    end
  endtask

  // reference
  logic        ready_expected = 0;
  logic [15:0] q_expected = 0;
  logic [15:0] memory_expected [16];
  bit          waking;
  real         release_at;
  int          wake_target;

  always @(posedge clk)
    if (!rst_n || pd) begin
      ready_expected <= 0;
      waking <= 0;
      q_expected <= 0;
    end else begin
      if (!ready_expected && !waking) begin
        waking <= 1;
        release_at <= $realtime;
        wake_target <= wake_cycles == 0 ? 1 : wake_cycles;
      end
      if (en && ready_expected) begin
        if (we) memory_expected[addr] <= d;
        else q_expected <= memory_expected[addr];
      end
    end

  always @(negedge clk)
    if (waking && $realtime > release_at + (wake_target - 0.5) * PERIOD_NS - EARLY_NS) begin
      ready_expected <= 1;
      waking <= 0;
    end

  always @(negedge rst_n) begin
    ready_expected <= 0;
    waking <= 0;
    q_expected <= 0;
  end

  // samples around each clock edge
  // q may still be settling from a read 1.5 ns after a rising edge, so only the low q of
  // power-down is checked there.
  always @(posedge clk) begin
    #(LATENCY_NS);
    check(ready === ready_expected, $sformatf("ready %b after the rising edge, expected %b", ready, ready_expected));
    if (!ready_expected) check(q === 16'h0, $sformatf("q %h while ready is low", q));
    #(PERIOD_NS / 2 - LATENCY_NS - EARLY_NS);
    sample("before the falling edge");
  end

  always @(negedge clk) begin
    #(LATENCY_NS);
    sample("after the falling edge");
    #(PERIOD_NS / 2 - LATENCY_NS - EARLY_NS);
    sample("before the rising edge");
  end

  task automatic sample(input string when);
    check(ready === ready_expected, $sformatf("ready %b %0s, expected %b", ready, when, ready_expected));
    check(q === q_expected, $sformatf("q %h %0s, expected %h", q, when, q_expected));
    if (!ready || !ready_expected) check(q === 16'h0, $sformatf("q %h %0s while ready is low", q, when));
  endtask

  // ready edges, glitches included
  bit counting;
  int ready_edges, expected_edges;

  always @(ready) if (counting) ready_edges++;
  always @(ready_expected) if (counting) expected_edges++;

  always @(posedge ready)
    if (counting) begin
      $display("wake wake_cycles=%0d release_ns=%.3f rise_ns=%.3f", wake_cycles, release_at, $realtime);
      check($realtime - release_at >= (wake_target - 0.5) * PERIOD_NS
            && $realtime - release_at <= (wake_target - 0.5) * PERIOD_NS + LATENCY_NS,
            $sformatf("ready rose %.3f ns after the release edge with wake_cycles %0d", $realtime - release_at, wake_cycles));
    end

  // stimulus
  // Inputs move at the falling edge, half a period clear of the input window.
  logic [15:0] lfsr = 16'hACE1;

  task automatic drive(input logic enable, input logic write, input logic [3:0] address, input logic [15:0] data,
                       input logic power_down);
    @(negedge clk);
    {en, we, addr, d, pd} = {enable, write, address, data, power_down};
  endtask

  task automatic traffic(input int cycles, input logic power_down);
    repeat (cycles) begin
      lfsr = {lfsr[14:0], lfsr[15] ^ lfsr[13] ^ lfsr[12] ^ lfsr[10]};
      drive(1, lfsr[4], lfsr[3:0], lfsr ^ 16'h5A5A, power_down);
    end
  endtask

  task automatic fill();
    for (int address = 0; address < 16; address++) drive(1, 1, address, 16'h1111 * address ^ 16'h8080, 0);
  endtask

  task automatic read_back();
    for (int address = 0; address < 16; address++) drive(1, 0, address, 16'h0, 0);
    drive(0, 0, 0, 16'h0, 0);
  endtask

  // power-down for some cycles, with wake_cycles set while powered down
  task automatic power_down(input int cycles, input logic [2:0] wake);
    traffic(1, 1);
    @(negedge clk) wake_cycles = wake;
    traffic(cycles - 1, 1);
  endtask

  initial begin
    // reset with the clock running
    // rst_n starts unknown, so that its fall is an edge for every process.
    #1 rst_n = 0;
    traffic(3, 0);
    @(negedge clk) rst_n = 1;
    traffic(6, 0);
    counting = 1;
    fill();
    read_back();

    // every wake_cycles value
    for (int wake = 0; wake < 8; wake++) begin
      power_down(3, wake);
      traffic(wake + 3, 0);
      read_back();
    end

    // one-cycle power-down
    @(negedge clk) wake_cycles = 2;
    traffic(1, 1);
    traffic(5, 0);
    read_back();

    // power-down during a wake count
    power_down(2, 7);
    traffic(4, 0);
    traffic(3, 1);
    traffic(10, 0);
    read_back();

    // release during a wake
    power_down(2, 5);
    traffic(2, 0);
    traffic(1, 1);
    traffic(8, 0);
    read_back();

    // reset pulse while ready, between edges
    @(posedge clk) #3 rst_n = 0;
    #4 rst_n = 1;
    traffic(8, 0);
    read_back();

    // reset during power-down
    power_down(2, 4);
    @(negedge clk) rst_n = 0;
    traffic(2, 1);
    @(negedge clk) rst_n = 1;
    traffic(2, 1);
    traffic(7, 0);
    read_back();

    @(negedge clk);
    check(ready_edges == expected_edges, $sformatf("ready moved %0d times, expected %0d", ready_edges, expected_edges));
    check(dut.violations == 0, $sformatf("the model flagged %0d timing violations", dut.violations));
    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
