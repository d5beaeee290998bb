`timescale 1ns/1ps

module chroma_lb_model #(
  parameter CORNER = "tt",
  parameter logic [15:0] PROBABLE_WORD = 16'h8080,
  parameter logic [15:0] TRUNCATED_BITS = 16'h0307,

  // timing
  parameter real ACCESS_NS = corner_figure(CORNER, "ACCESS_NS"),
  parameter real SETUP_NS  = corner_figure(CORNER, "SETUP_NS"),
  parameter real HOLD_NS   = corner_figure(CORNER, "HOLD_NS"),

  // read and idle energy
  // Reads and idle cycles are charged. Write energy is not modelled, but a read right after
  // a write pays the turn from write to read.
  parameter real FIXED_PJ  = corner_figure(CORNER, "FIXED_PJ"),
  parameter real BIT_PJ    = corner_figure(CORNER, "BIT_PJ"),
  parameter real RISE_PJ   = corner_figure(CORNER, "RISE_PJ"),
  parameter real FALL_PJ   = corner_figure(CORNER, "FALL_PJ"),
  parameter real GROUP_PJ  = corner_figure(CORNER, "GROUP_PJ"),
  parameter real GROUP_BOTH_PJ = corner_figure(CORNER, "GROUP_BOTH_PJ"),
  parameter real TURN_PJ   = corner_figure(CORNER, "TURN_PJ"),
  parameter real IDLE_PJ   = corner_figure(CORNER, "IDLE_PJ"),
  parameter real DECODE_PJ = corner_figure(CORNER, "DECODE_PJ"),
  parameter real FIXED_TRUNCATED_PJ = corner_figure(CORNER, "FIXED_TRUNCATED_PJ")
) (
  input  logic        clk,
  input  logic        en,
  input  logic        we,
  input  logic [3:0]  addr,
  input  logic [15:0] d,
  output logic [15:0] q,
  input  logic        pd,
  input  logic [2:0]  wake_cycles,
  input  logic        code,
  input  logic        truncate,
  output logic        ready,
  input  logic        rst_n
);

  `include "chroma_lb_corners.svh"

  localparam bit ENERGY_CHARACTERISED = FIXED_PJ >= 0 && BIT_PJ >= 0 && RISE_PJ >= 0 && FALL_PJ >= 0 && GROUP_PJ >= 0
                                     && GROUP_BOTH_PJ >= 0 && TURN_PJ >= 0 && IDLE_PJ >= 0;
  localparam bit DECODE_CHARACTERISED = DECODE_PJ >= 0;
  localparam bit TRUNCATED_CHARACTERISED = FIXED_TRUNCATED_PJ >= 0;
  localparam int EN = 0, WE = 1, ADDRESS = 2, DATA = 3, POWER_DOWN = 4, INPUTS = 5, CODE = 5, TRUNCATE = 6;

  typedef struct packed {
    int          launch;
    logic [15:0] word;
  } landing_t;

  logic [15:0] memory [16];
  logic [15:0] q_settled;
  landing_t    landing;
  int          launches;
  int          dropped;
  int          spoiled;

  int  violations;
  real moved_at [INPUTS];
  bit [INPUTS-1:0] checked;
  bit [INPUTS-1:0] moved;

  real         edge_at = -1.0e9;
  real         falling_at = -1.0e9;
  logic        edge_en, edge_we, edge_pd, edge_ready;
  logic [3:0]  edge_address;
  int          edge_launch;

  logic [3:0]  previous_address;
  bit          address_known;
  int          single_groups;
  int          both_groups;
  int          accesses;
  int          single_changes;
  int          both_changes;
  bit          after_write;
  bit          last_write;
  int          counted_reads;
  int          turns;

  // modes
  int  quiet_edges;
  bit  spoil_next;
  logic [15:0] truncated;
  logic [15:0] stored_word;
  logic [15:0] read_word;

  int  reads;
  real read_energy_pj;
  real read_energy_total_pj;
  int  idle_cycles;
  real idle_energy_total_pj;
  real not_a_number;
  string path;

  // sequencer and write statistics
  logic [31:0]       words;
  logic [15:0][31:0] ones;
  logic [15:0][31:0] toggles;
  logic [15:0][31:0] stored_toggles;

  wake_sequencer sequencer (
    .clk, .rst_n, .pd, .wake_cycles, .ready, .clamp(), .header_enable()
  );

  // The ones are counted on the words as stored, which set the discharged columns, and the
  // toggles on the words as they will be read, which set the q bits that change.
  assign truncated = {16{truncate}} & TRUNCATED_BITS;
  assign stored_word = coded(d, code) & ~truncated;
  assign read_word = d & ~truncated;

  bit_statistics #(.WIDTH(16), .COUNT_WIDTH(32)) statistics (
    .clk, .rst_n, .valid(rst_n && en && we && !pd && ready), .word(stored_word), .words, .ones,
    .toggles(stored_toggles)
  );

  bit_statistics #(.WIDTH(16), .COUNT_WIDTH(32)) output_statistics (
    .clk, .rst_n, .valid(rst_n && en && we && !pd && ready), .word(read_word), .words(), .ones(), .toggles
  );

  initial begin
    path = $sformatf("%m");
    not_a_number = 0.0 / 0.0;
    for (int index = 0; index < INPUTS; index++) moved_at[index] = -1.0e9;
    if (ACCESS_NS < 0 || SETUP_NS < 0 || HOLD_NS < 0)
      $fatal(1, "%s: corner %0s has no timing figures", path, CORNER);
  end

  final
    if (ENERGY_CHARACTERISED)
      $display("%s: %0d reads, %.3f pJ, %0d idle cycles, %.3f pJ", path, reads, read_energy_total_pj,
               idle_cycles, idle_energy_total_pj);
    else $display("%s: read energy is not characterised at corner %0s", path, CORNER);

  // rising edge
  always @(posedge clk) begin
    edge_at = $realtime;
    if (en === 1'b0 && quiet_edges < 2) quiet_edges++;
    {edge_en, edge_we, edge_pd, edge_ready, edge_address} = {en, we, pd, ready, addr};
    edge_launch = 0;
    checked[EN] = rst_n;
    checked[POWER_DOWN] = rst_n;
    checked[WE] = rst_n && en;
    checked[ADDRESS] = rst_n && en;
    checked[DATA] = rst_n && en && we;
    moved = '0;

    after_write = last_write;
    last_write = 0;
    if (!rst_n) reset();
    else if (pd) power_down();
    else if (en && ready) begin
      count_groups(addr);
      if (we) write(addr);
      else read(addr);
    end
    else if (ready) idle();

    for (int index = 0; index < INPUTS; index++)
      if (checked[index] && $realtime - moved_at[index] < SETUP_NS) flag(index, "setup");
    if (spoil_next) spoil();
    spoil_next = 0;
  end

  always @(negedge clk) falling_at = $realtime;

  always @(negedge rst_n) reset();

  // input changes
  always @(en) begin
    input_moved(EN);
    if (en !== 1'b0) quiet_edges = 0;
  end
  always @(we)   input_moved(WE);
  always @(addr) input_moved(ADDRESS);
  always @(d)    input_moved(DATA);
  always @(pd)   input_moved(POWER_DOWN);
  always @(code) mode_moved(CODE);
  always @(truncate) mode_moved(TRUNCATE);

  task automatic input_moved(input int index);
    moved_at[index] = $realtime;
    if (rst_n && checked[index] && $realtime - edge_at < HOLD_NS) flag(index, "hold");
  endtask

  function automatic string input_name(input int index);
    case (index)
      EN:       return "en";
      WE:       return "we";
      ADDRESS:  return "addr";
      DATA:     return "d";
      CODE:     return "code";
      TRUNCATE: return "truncate";
      default:  return "pd";
    endcase
  endfunction

  task automatic flag(input int index, input string kind);
    violations++;
    moved[index] = 1;
    $display("%s: %0s violation on %0s at %.3f ns", path, kind, input_name(index), $realtime);
    spoil();
  endtask

  // mode change
  // code and truncate may change only once en has been low for a whole cycle, taken here as
  // en low now and at the last two rising edges. A change that breaks the rule spoils the
  // access of the last edge while clk is still high, and the access of the next edge.
  task automatic mode_moved(input int index);
    if (index == TRUNCATE && truncate === 1'b1) begin
      q = q & ~TRUNCATED_BITS;
      q_settled = q_settled & ~TRUNCATED_BITS;
    end
    if (rst_n && !(en === 1'b0 && quiet_edges >= 2)) begin
      violations++;
      $display("%s: mode change violation on %0s at %.3f ns", path, input_name(index), $realtime);
      moved = '0;
      if (falling_at < edge_at) begin
        spoil();
        if (edge_ready && edge_en && !edge_pd && !edge_we) q = 'x;
      end
      spoil_next = 1;
    end
  endtask

  // coding
  // In a byte whose MSB is 0 the other seven bits are inverted, on writing and again on
  // reading, so the one function codes and decodes.
  function automatic logic [15:0] coded(input logic [15:0] word, input logic enable);
    return word ^ {1'b0, {7{enable & ~word[15]}}, 1'b0, {7{enable & ~word[7]}}};
  endfunction

  // write
  // Truncated columns are not written and keep what they hold.
  task automatic write(input logic [3:0] address);
    memory[address] = (coded(d, code) & ~truncated) | (memory[address] & truncated);
    last_write = 1;
  endtask

  // spoiled access
  // An input that moved in the window may have turned the edge into any access, so
  // every access it could have been gives x. A moved addr may have written any word.
  task automatic spoil();
    bit presented, could_read, could_write;
    presented = edge_ready && (edge_en || moved[EN]) && (!edge_pd || moved[POWER_DOWN]);
    could_read = presented && (!edge_we || moved[WE]);
    could_write = presented && (edge_we || moved[WE]);

    if (could_read) begin
      if (edge_launch == 0) launch('x);
      spoiled = edge_launch;
      q_settled = 'x;
    end

    if (could_write) begin
      if (moved[ADDRESS]) for (int word = 0; word < 16; word++) memory[word] = 'x;
      else memory[edge_address] = 'x;
    end
  endtask

  // power-down
  // The address latches lose their state with vddp, so the next access counts every address
  // bit as flipped.
  task automatic power_down();
    q = '0;
    q_settled = '0;
    dropped = launches;
    address_known = 0;
  endtask

  // reset
  // The group and turn counts restart with the bit counter, which rst_n clears too.
  task automatic reset();
    power_down();
    accesses = 0;
    single_changes = 0;
    both_changes = 0;
    counted_reads = 0;
    turns = 0;
  endtask

  // read
  // Unknown bits count as discharging and as changing q the costlier way, the worst case.
  // Truncated bits neither discharge nor change q. At a corner or in a mode without energy
  // figures every energy is NaN, so that no sum can pass for a number.
  task automatic read(input logic [3:0] address);
    logic [15:0] stored, word, counted;
    logic [1:0]  signs;
    stored = memory[address];
    signs = {stored[15], stored[7]};
    word = coded(stored, code) & ~truncated;
    counted = ~TRUNCATED_BITS | ~{16{truncate}};
    reads++;
    counted_reads++;
    turns += after_write;
    if (mode_characterised())
      read_energy_pj = (truncate ? FIXED_TRUNCATED_PJ : FIXED_PJ)
                     + BIT_PJ * $countbits((stored ^ PROBABLE_WORD) & counted, 1'b1, 1'bx)
                     + RISE_PJ * $countbits(word & ~q_settled & counted, 1'b1)
                     + FALL_PJ * $countbits(~word & q_settled & counted, 1'b1)
                     + (RISE_PJ > FALL_PJ ? RISE_PJ : FALL_PJ) * $countbits((word ^ q_settled) & counted, 1'bx)
                     + GROUP_PJ * single_groups + GROUP_BOTH_PJ * both_groups
                     + TURN_PJ * after_write
                     + (code ? DECODE_PJ * $countbits(~signs, 1'b1, 1'bx) : 0.0);
    else
      read_energy_pj = not_a_number;
    read_energy_total_pj += read_energy_pj;
    launch(word);
  endtask

  function automatic bit mode_characterised();
    // Icarus misreads $isunknown of a concatenation, so each pin is tested alone.
    return ENERGY_CHARACTERISED && !$isunknown(code) && !$isunknown(truncate)
        && (!code || DECODE_CHARACTERISED) && (!truncate || TRUNCATED_CHARACTERISED);
  endfunction

  // idle cycle
  // An awake cycle with en low clocks the input latches and the sequencer's pd flop.
  task automatic idle();
    idle_cycles++;
    idle_energy_total_pj += ENERGY_CHARACTERISED ? IDLE_PJ : not_a_number;
  endtask

  task automatic launch(input logic [15:0] word);
    launches++;
    edge_launch = launches;
    q_settled = word;
    landing <= #(ACCESS_NS) '{launches, word};
  endtask

  always @(landing)
    if (landing.launch > dropped) q = landing.launch == spoiled ? 'x : landing.word & ~truncated;

  // predecoder groups
  // A group whose two address bits flip switches both bits' latches and tracks, and costs more
  // than one whose single bit flips. An unknown address bit counts as flipped.
  task automatic count_groups(input logic [3:0] address);
    logic [3:0] flipped;
    int flipped_low, flipped_high;
    flipped = address_known ? address ^ previous_address : 'x;
    flipped_low = $countbits(flipped[1:0], 1'b1, 1'bx);
    flipped_high = $countbits(flipped[3:2], 1'b1, 1'bx);
    single_groups = (flipped_low == 1) + (flipped_high == 1);
    both_groups = (flipped_low == 2) + (flipped_high == 2);
    accesses++;
    single_changes += single_groups;
    both_changes += both_groups;
    previous_address = address;
    address_known = 1;
  endtask

  // expected read energy from the written words, in the mode in force
  // The words are taken as read in the order written, so each q bit rises as often as it
  // falls. Reads right after a write count in the share of the reads counted so far, and in
  // none while no read has been counted.
  function automatic real expected_read_energy_pj();
    real non_probable, toggling, decoded, turning;
    if (!mode_characterised() || $isunknown(words) || words < 2 || accesses == 0) return not_a_number;
    non_probable = 0;
    toggling = 0;
    for (int bit_index = 0; bit_index < 16; bit_index++) begin
      if (truncate && TRUNCATED_BITS[bit_index]) continue;
      non_probable += real'(PROBABLE_WORD[bit_index] ? words - ones[bit_index] : ones[bit_index]) / words;
      toggling += real'(toggles[bit_index]) / (words - 1);
    end
    decoded = real'(2 * words - ones[15] - ones[7]) / words;
    turning = counted_reads ? real'(turns) / counted_reads : 0.0;
    return (truncate ? FIXED_TRUNCATED_PJ : FIXED_PJ) + BIT_PJ * non_probable + (RISE_PJ + FALL_PJ) / 2 * toggling
         + (GROUP_PJ * single_changes + GROUP_BOTH_PJ * both_changes) / accesses + TURN_PJ * turning + (code ? DECODE_PJ * decoded : 0.0);
  endfunction

endmodule
