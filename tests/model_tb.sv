`timescale 1ns/1ps

module model_timing_tb;

  logic        clk = 0, en = 0, we = 0, pd = 0, rst_n;
  logic [3:0]  addr = 0;
  logic [15:0] d = 0;
  logic [2:0]  wake_cycles = 3'd1;
  logic        code = 0, truncate = 0;
  logic [15:0] typical_q, slow_q;
  logic        typical_ready, slow_ready;
  real         read_at, typical_moved_at, slow_moved_at;
  int          typical_moves, slow_moves;

  chroma_lb_model #(.CORNER("tt")) typical (
    .clk, .en, .we, .addr, .d, .q(typical_q), .pd, .wake_cycles, .code, .truncate, .ready(typical_ready), .rst_n);
  chroma_lb_model #(.CORNER("ss_1v62_m40")) slow (
    .clk, .en, .we, .addr, .d, .q(slow_q), .pd, .wake_cycles, .code, .truncate, .ready(slow_ready), .rst_n);

  always #5 clk = !clk;
  initial #100000 $fatal(1, "model_timing_tb ran past 100 us");

  always @(typical_q) begin typical_moved_at = $realtime; typical_moves++; end
  always @(slow_q) begin slow_moved_at = $realtime; slow_moves++; end

  task automatic access(input logic enable, input logic write, input logic [3:0] address, input logic [15:0] data);
    @(negedge clk);
    {en, we, addr, d} = {enable, write, address, data};
  endtask

  initial begin
    #1 rst_n = 0;
    #20 rst_n = 1;
    wait (typical_ready && slow_ready);
    access(1, 1, 3, 16'h1234);
    access(1, 1, 4, 16'hBEEF);
    access(0, 0, 0, 16'h0);

    // read of 0x1234 from the powered-up q of 0
    access(1, 0, 3, 16'h0);
    @(posedge clk) read_at = $realtime;
    {typical_moves, slow_moves} = 0;
    #(1.775 - 0.01) $display("typical_q_before = %h", typical_q);
    #(0.02)        $display("typical_q_after = %h", typical_q);
    #(2.841 - 1.775 - 0.02) $display("slow_q_before = %h", slow_q);
    #(0.02)        $display("slow_q_after = %h", slow_q);
    access(0, 0, 0, 16'h0);
    $display("typical_access_ns = %.4f", typical_moved_at - read_at);
    $display("slow_access_ns = %.4f", slow_moved_at - read_at);
    $display("typical_moves = %0d", typical_moves);
    $display("slow_moves = %0d", slow_moves);

    // a write leaves q as it is
    access(1, 1, 3, 16'h5678);
    access(0, 0, 0, 16'h0);
    $display("typical_q_after_write = %h", typical_q);

    // the next read
    access(1, 0, 4, 16'h0);
    @(posedge clk) read_at = $realtime;
    access(0, 0, 0, 16'h0);
    $display("typical_second_access_ns = %.4f", typical_moved_at - read_at);
    $display("typical_q_second = %h", typical_q);
    $display("violations = %0d", typical.violations + slow.violations);
    $finish;
  end

endmodule


module model_window_tb;

  logic        clk = 0, en = 0, we = 0, pd = 0, rst_n;
  logic [3:0]  addr = 0;
  logic [15:0] d = 0;
  logic [2:0]  wake_cycles = 3'd1;
  logic        code = 0, truncate = 0;
  logic [15:0] q;
  logic        ready;
  int          flagged_before;

  chroma_lb_model #(.CORNER("tt")) dut (.*);

  always #5 clk = !clk;
  initial #100000 $fatal(1, "model_window_tb ran past 100 us");

  task automatic access(input logic enable, input logic write, input logic [3:0] address, input logic [15:0] data);
    @(negedge clk);
    {en, we, addr, d} = {enable, write, address, data};
  endtask

  // a read whose addr moves from 2 to 1 at shift_ns from the rising edge
  task automatic late_address(input string name, input real shift_ns);
    access(1, 0, 2, 16'h0);
    flagged_before = dut.violations;
    #(5.0 + shift_ns) addr = 1;
    @(negedge clk);
    en = 0;
    @(negedge clk);
    $display("%0s_violations = %0d", name, dut.violations - flagged_before);
    $display("%0s_q = %h", name, q);
  endtask

  // a write of 0x5555 whose d moves to 0xAAAA at shift_ns from the rising edge, read back
  task automatic late_data(input string name, input real shift_ns, input logic [3:0] address);
    access(1, 1, address, 16'h5555);
    flagged_before = dut.violations;
    @(posedge clk) #(shift_ns) d = 16'hAAAA;
    access(0, 0, 0, 16'h0);
    $display("%0s_violations = %0d", name, dut.violations - flagged_before);
    access(1, 0, address, 16'h0);
    access(0, 0, 0, 16'h0);
    $display("%0s_word = %h", name, q);
  endtask

  initial begin
    #1 rst_n = 0;
    #20 rst_n = 1;
    wait (ready);
    access(1, 1, 1, 16'h1111);
    access(1, 1, 2, 16'h2222);
    access(0, 0, 0, 16'h0);

    late_address("setup_inside", -0.99);
    late_address("setup_outside", -1.01);
    late_data("hold_inside", 0.09, 5);
    late_data("hold_outside", 0.11, 6);
    $display("violations = %0d", dut.violations);
    $finish;
  end

endmodule


module model_power_down_tb;

  logic        clk = 0, en = 0, we = 0, pd = 0, rst_n;
  logic [3:0]  addr = 0;
  logic [15:0] d = 0;
  logic [2:0]  wake_cycles = 3'd3;
  logic        code = 0, truncate = 0;
  logic [15:0] q;
  logic        ready;

  chroma_lb_model #(.CORNER("tt")) dut (.*);

  always #5 clk = !clk;
  initial #100000 $fatal(1, "model_power_down_tb ran past 100 us");

  task automatic access(input logic enable, input logic write, input logic [3:0] address, input logic [15:0] data,
                        input logic power_down);
    @(negedge clk);
    {en, we, addr, d, pd} = {enable, write, address, data, power_down};
  endtask

  initial begin
    #1 rst_n = 0;
    #20 rst_n = 1;
    wait (ready);
    access(1, 1, 1, 16'h1234, 0);
    access(1, 0, 1, 16'h0, 0);

    // entry with a write of 0xFFFF presented
    access(1, 1, 1, 16'hFFFF, 1);
    #4.99 $display("entry_q_before = %h", q);
    #0.02 $display("entry_q_after = %h", q);
    $display("entry_ready_after = %b", ready);
    access(1, 0, 1, 16'h0, 1);
    access(1, 0, 1, 16'h0, 0);
    @(posedge clk) #3 $display("waking_q = %h", q);
    $display("waking_ready = %b", ready);
    wait (ready);
    access(1, 0, 1, 16'h0, 0);
    access(0, 0, 0, 16'h0, 0);
    $display("released_q = %h", q);

    // entry with a read presented
    access(1, 0, 1, 16'h0, 1);
    access(0, 0, 0, 16'h0, 1);
    $display("entry_read_q = %h", q);

    // reset between edges
    access(0, 0, 0, 16'h0, 0);
    wait (ready);
    access(1, 0, 1, 16'h0, 0);
    access(0, 0, 0, 16'h0, 0);
    $display("before_reset_q = %h", q);
    #1 rst_n = 0;
    #0.01 $display("reset_q = %h", q);
    $display("reset_ready = %b", ready);
    #1 rst_n = 1;
    $display("violations = %0d", dut.violations);
    $finish;
  end

endmodule


module model_energy_tb;

  logic        clk = 0, en = 0, we = 0, pd = 0, rst_n;
  logic [3:0]  addr = 0;
  logic [15:0] d = 0;
  logic [2:0]  wake_cycles = 3'd1;
  logic        code = 0, truncate = 0;
  logic [15:0] q, slow_q;
  logic        ready, slow_ready;
  int          read_index;

  chroma_lb_model #(.CORNER("tt"), .FIXED_PJ(0.5), .BIT_PJ(0.125), .RISE_PJ(0.046875), .FALL_PJ(0.015625),
                    .GROUP_PJ(0.25), .GROUP_BOTH_PJ(0.375), .TURN_PJ(0.1875), .IDLE_PJ(0.0625)) dut (.*);
  chroma_lb_model #(.CORNER("ss_1v62_m40")) slow (
    .clk, .en, .we, .addr, .d, .q(slow_q), .pd, .wake_cycles, .code, .truncate, .ready(slow_ready), .rst_n);

  always #5 clk = !clk;
  initial #100000 $fatal(1, "model_energy_tb ran past 100 us");

  task automatic access(input logic enable, input logic write, input logic [3:0] address, input logic [15:0] data,
                        input logic power_down);
    @(negedge clk);
    {en, we, addr, d, pd} = {enable, write, address, data, power_down};
  endtask

  task automatic read(input logic [3:0] address);
    access(1, 0, address, 16'h0, 0);
    access(0, 0, 0, 16'h0, 0);
    read_index++;
    $display("read%0d_pj = %.9f", read_index, dut.read_energy_pj);
  endtask

  initial begin
    #1 rst_n = 0;
    #20 rst_n = 1;
    wait (ready);
    access(1, 1, 2, 16'h8081, 0);
    access(1, 1, 5, 16'h7F8C, 0);
    read(2);
    read(5);
    read(5);
    access(0, 0, 0, 16'h0, 1);
    access(0, 0, 0, 16'h0, 0);
    wait (ready);
    read(5);
    access(0, 0, 0, 16'h0, 0);
    $display("reads = %0d", dut.reads);
    $display("total_pj = %.9f", dut.read_energy_total_pj);
    $display("idle_cycles = %0d", dut.idle_cycles);
    $display("idle_total_pj = %.9f", dut.idle_energy_total_pj);
    $display("slow_read_pj = %f", slow.read_energy_pj);
    $display("slow_idle_pj = %f", slow.idle_energy_total_pj);
    $display("violations = %0d", dut.violations + slow.violations);
    $finish;
  end

endmodule


module model_expected_tb;

  logic        clk = 0, en = 0, we = 0, pd = 0, rst_n;
  logic [3:0]  addr = 0;
  logic [15:0] d = 0;
  logic [2:0]  wake_cycles = 3'd1;
  logic        code = 0, truncate = 0;
  logic [15:0] q;
  logic        ready;

  chroma_lb_model #(.CORNER("tt"), .FIXED_PJ(0.5), .BIT_PJ(0.125), .RISE_PJ(0.046875), .FALL_PJ(0.015625),
                    .GROUP_PJ(0.25), .GROUP_BOTH_PJ(0.375), .TURN_PJ(0.1875)) dut (.*);

  always #5 clk = !clk;
  initial #100000 $fatal(1, "model_expected_tb ran past 100 us");

  task automatic access(input logic enable, input logic write, input logic [3:0] address, input logic [15:0] data);
    @(negedge clk);
    {en, we, addr, d} = {enable, write, address, data};
  endtask

  initial begin
    #1 rst_n = 0;
    #20 rst_n = 1;
    wait (ready);
    $display("expected_none_pj = %f", dut.expected_read_energy_pj());
    access(1, 1, 0, 16'h8080);
    access(0, 0, 0, 16'h0);
    $display("expected_one_pj = %f", dut.expected_read_energy_pj());
    access(1, 1, 1, 16'h0081);
    access(1, 1, 5, 16'h8001);
    access(1, 1, 10, 16'h7F7F);
    access(0, 0, 0, 16'h0);
    $display("words = %0d", dut.words);
    $display("expected_pj = %.9f", dut.expected_read_energy_pj());
    $display("violations = %0d", dut.violations);
    $finish;
  end

endmodule


module model_turn_tb;

  logic        clk = 0, en = 0, we = 0, pd = 0, rst_n;
  logic [3:0]  addr = 0;
  logic [15:0] d = 0;
  logic [2:0]  wake_cycles = 3'd1;
  logic        code = 0, truncate = 0;
  logic [15:0] q;
  logic        ready;

  chroma_lb_model #(.CORNER("tt"), .FIXED_PJ(0.5), .BIT_PJ(0.125), .RISE_PJ(0.046875), .FALL_PJ(0.015625),
                    .GROUP_PJ(0.25), .GROUP_BOTH_PJ(0.375), .TURN_PJ(0.1875)) dut (.*);

  always #5 clk = !clk;
  initial #100000 $fatal(1, "model_turn_tb ran past 100 us");

  task automatic access(input logic enable, input logic write, input logic [3:0] address, input logic [15:0] data);
    @(negedge clk);
    {en, we, addr, d} = {enable, write, address, data};
  endtask

  initial begin
    #1 rst_n = 0;
    #20 rst_n = 1;
    wait (ready);
    access(1, 1, 0, 16'h8080);
    access(1, 1, 1, 16'h8080);
    access(1, 0, 1, 16'h0);
    access(0, 0, 1, 16'h0);
    $display("after_write_pj = %.9f", dut.read_energy_pj);
    access(1, 1, 0, 16'h8080);
    access(0, 0, 0, 16'h0);
    access(1, 0, 0, 16'h0);
    access(0, 0, 0, 16'h0);
    $display("after_idle_pj = %.9f", dut.read_energy_pj);
    $display("expected_pj = %.9f", dut.expected_read_energy_pj());
    $display("violations = %0d", dut.violations);
    $finish;
  end

endmodule


module model_code_tb;

  logic        clk = 0, en = 0, we = 0, pd = 0, rst_n;
  logic [3:0]  addr = 0;
  logic [15:0] d = 0;
  logic [2:0]  wake_cycles = 3'd1;
  logic        code = 1, truncate = 0;
  logic [15:0] q;
  logic        ready;
  int          read_index;

  chroma_lb_model #(.CORNER("tt"), .FIXED_PJ(0.5), .BIT_PJ(0.125), .RISE_PJ(0.03125), .FALL_PJ(0.03125),
                    .GROUP_PJ(0.25), .GROUP_BOTH_PJ(0.375), .TURN_PJ(0.1875), .IDLE_PJ(0.0625), .DECODE_PJ(0.0078125),
                    .FIXED_TRUNCATED_PJ(0.375)) dut (.*);

  always #5 clk = !clk;
  initial #100000 $fatal(1, "model_code_tb ran past 100 us");

  task automatic access(input logic enable, input logic write, input logic [3:0] address, input logic [15:0] data);
    @(negedge clk);
    {en, we, addr, d} = {enable, write, address, data};
  endtask

  task automatic read(input logic [3:0] address);
    access(1, 0, address, 16'h0);
    access(0, 0, address, 16'h0);
    read_index++;
    $display("read%0d_q = %h", read_index, q);
    $display("read%0d_pj = %.9f", read_index, dut.read_energy_pj);
  endtask

  initial begin
    #1 rst_n = 0;
    #20 rst_n = 1;
    wait (ready);
    access(1, 1, 3, 16'h7D86);
    access(1, 1, 4, 16'h8479);
    access(1, 1, 5, 16'h7F7F);
    access(1, 1, 7, 16'hFFFF);
    access(0, 0, 7, 16'h0);
    for (int address = 3; address < 8; address++)
      if (address != 6) $display("stored%0d = %h", address, dut.memory[address]);

    read(3);
    read(4);
    read(5);

    // truncation, once en has been low for two edges
    access(0, 0, 5, 16'h0);
    @(negedge clk) truncate = 1;
    #0.01 $display("truncated_q = %h", q);
    access(1, 1, 7, 16'h7D7D);
    access(0, 0, 7, 16'h0);
    $display("stored7_truncated = %h", dut.memory[7]);
    read(7);
    read(5);
    $display("violations = %0d", dut.violations);
    $finish;
  end

endmodule


module model_mode_expected_tb;

  logic        clk = 0, en = 0, we = 0, pd = 0, rst_n;
  logic [3:0]  addr = 0;
  logic [15:0] d = 0;
  logic [2:0]  wake_cycles = 3'd1;
  logic        low = 0, high = 1, late = 0;
  logic [15:0] plain_q, coded_q, truncated_q, late_q;
  logic        plain_ready, coded_ready, truncated_ready, late_ready;

  chroma_lb_model #(.CORNER("tt"), .FIXED_PJ(0.5), .BIT_PJ(0.125), .RISE_PJ(0.046875), .FALL_PJ(0.015625),
                    .GROUP_PJ(0.25), .GROUP_BOTH_PJ(0.375), .TURN_PJ(0.1875), .DECODE_PJ(0.0078125), .FIXED_TRUNCATED_PJ(0.375)) plain (
    .clk, .en, .we, .addr, .d, .q(plain_q), .pd, .wake_cycles, .code(low), .truncate(low), .ready(plain_ready), .rst_n);
  chroma_lb_model #(.CORNER("tt"), .FIXED_PJ(0.5), .BIT_PJ(0.125), .RISE_PJ(0.046875), .FALL_PJ(0.015625),
                    .GROUP_PJ(0.25), .GROUP_BOTH_PJ(0.375), .TURN_PJ(0.1875), .DECODE_PJ(0.0078125), .FIXED_TRUNCATED_PJ(0.375)) coded (
    .clk, .en, .we, .addr, .d, .q(coded_q), .pd, .wake_cycles, .code(high), .truncate(low), .ready(coded_ready), .rst_n);
  chroma_lb_model #(.CORNER("tt"), .FIXED_PJ(0.5), .BIT_PJ(0.125), .RISE_PJ(0.046875), .FALL_PJ(0.015625),
                    .GROUP_PJ(0.25), .GROUP_BOTH_PJ(0.375), .TURN_PJ(0.1875), .DECODE_PJ(0.0078125), .FIXED_TRUNCATED_PJ(0.375)) truncated (
    .clk, .en, .we, .addr, .d, .q(truncated_q), .pd, .wake_cycles, .code(high), .truncate(high), .ready(truncated_ready), .rst_n);
  chroma_lb_model #(.CORNER("tt"), .FIXED_PJ(0.5), .BIT_PJ(0.125), .RISE_PJ(0.046875), .FALL_PJ(0.015625),
                    .GROUP_PJ(0.25), .GROUP_BOTH_PJ(0.375), .TURN_PJ(0.1875), .DECODE_PJ(0.0078125), .FIXED_TRUNCATED_PJ(0.375)) late_truncated (
    .clk, .en, .we, .addr, .d, .q(late_q), .pd, .wake_cycles, .code(high), .truncate(late), .ready(late_ready), .rst_n);

  always #5 clk = !clk;
  initial #100000 $fatal(1, "model_mode_expected_tb ran past 100 us");

  task automatic access(input logic enable, input logic write, input logic [3:0] address, input logic [15:0] data);
    @(negedge clk);
    {en, we, addr, d} = {enable, write, address, data};
  endtask

  initial begin
    #1 rst_n = 0;
    #20 rst_n = 1;
    wait (plain_ready && coded_ready && truncated_ready);
    access(1, 1, 0, 16'h8080);
    access(1, 1, 1, 16'h0081);
    access(1, 1, 5, 16'h8001);
    access(1, 1, 10, 16'h7F7F);
    access(0, 0, 0, 16'h0);
    $display("plain_pj = %.9f", plain.expected_read_energy_pj());
    $display("coded_pj = %.9f", coded.expected_read_energy_pj());
    $display("truncated_pj = %.9f", truncated.expected_read_energy_pj());

    // truncation raised after the words were written
    access(0, 0, 0, 16'h0);
    @(negedge clk) late = 1;
    $display("late_pj = %.9f", late_truncated.expected_read_energy_pj());
    $display("violations = %0d", plain.violations + coded.violations + truncated.violations + late_truncated.violations);
    $finish;
  end

endmodule


module model_mode_rule_tb;

  logic        clk = 0, en = 0, we = 0, pd = 0, rst_n;
  logic [3:0]  addr = 0;
  logic [15:0] d = 0;
  logic [2:0]  wake_cycles = 3'd1;
  logic        code = 0, truncate = 0;
  logic [15:0] q;
  logic        ready;
  int          flagged_before;

  chroma_lb_model #(.CORNER("tt")) dut (.*);

  always #5 clk = !clk;
  initial #100000 $fatal(1, "model_mode_rule_tb ran past 100 us");

  task automatic access(input logic enable, input logic write, input logic [3:0] address, input logic [15:0] data);
    @(negedge clk);
    {en, we, addr, d} = {enable, write, address, data};
  endtask

  task automatic report(input string name);
    #0.01;
    $display("%0s_violations = %0d", name, dut.violations - flagged_before);
    flagged_before = dut.violations;
  endtask

  initial begin
    #1 rst_n = 0;
    #20 rst_n = 1;
    wait (ready);
    access(1, 1, 2, 16'h1234);
    access(1, 1, 3, 16'h5678);
    access(0, 0, 0, 16'h0);
    access(0, 0, 0, 16'h0);
    flagged_before = dut.violations;

    // en low at the last two edges
    @(negedge clk) code = 1;
    report("quiet");
    @(negedge clk) code = 0;
    report("quiet_again");

    // a read in flight, clk still high
    access(1, 0, 2, 16'h0);
    @(posedge clk) #1 code = 1;
    report("during_read");
    access(0, 0, 0, 16'h0);
    $display("during_read_q = %h", q);

    // en low at one edge only
    @(negedge clk) code = 0;
    report("one_edge");

    // en high for the next access, which is spoiled
    access(0, 0, 0, 16'h0);
    access(0, 0, 0, 16'h0);
    access(1, 0, 3, 16'h0);
    #1 truncate = 1;
    report("en_high");
    access(0, 0, 0, 16'h0);
    $display("en_high_q = %h", q);

    // a read after a lawful change is whole again
    access(0, 0, 0, 16'h0);
    @(negedge clk) truncate = 0;
    report("restored");
    access(1, 0, 3, 16'h0);
    access(0, 0, 0, 16'h0);
    $display("restored_q = %h", q);
    $display("violations = %0d", dut.violations);
    $finish;
  end

endmodule
