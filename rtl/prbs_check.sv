// Pattern checker of one physical lane
module prbs_check (
  input  logic        clk,
  input  logic        rst_n,
  input  logic [4:0]  lane,
  input  logic [1:0]  mode,
  input  logic        use_prbs31,
  input  logic        clear,
  input  logic [31:0] word,
  input  logic        valid,
  input  logic [3:0]  word_index,
  input  logic [31:0] expected_marker,
  output logic [31:0] error_bits,
  output logic        error_valid,
  output logic        errors_seen,
  output logic        transitions_seen
);

  import phy_pkg::*;

  localparam logic [1:0] CHECK_SWEEP  = 2'd0;
  localparam logic [1:0] CHECK_LOCKED = 2'd1;
  localparam logic [1:0] CHECK_SORT   = 2'd2;

  logic [30:0] history;
  logic [31:0] expected, next_prbs;
  logic last_bit, transition, marker_here, marker_due, misplaced;

  assign next_prbs = prbs_word(history, use_prbs31 && mode != CHECK_SWEEP);

  // The marker is due at word index 0 of the core's count, and is seen at the lane's own output
  assign marker_due  = word_index == 4'd0;
  assign marker_here = valid && is_marker(word);
  assign misplaced   = mode != CHECK_SWEEP && marker_here != marker_due;

  // Pick the expected word
  always_comb begin
    case (mode)
      CHECK_SWEEP:  expected = next_prbs;
      CHECK_LOCKED: expected = marker_due ? expected_marker : next_prbs;
      CHECK_SORT:   expected = marker_due ? expected_marker : SORT_WORD;
      default:      expected = word;
    endcase
  end

  // Look for a transition in the first byte and across the word boundary only. PRBS7 never holds
  // a level for eight bits, so a toggling lane shows one there and a stuck lane never does.
  assign transition = valid && {word[7:0], last_bit} != '0 && {word[7:0], last_bit} != '1;

  // History from the received bits in the sweep, and from the seed of the expected lane at each
  // marker that the lane delivers otherwise
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      history  <= '0;
      last_bit <= 1'b0;
    end else begin
      if (valid)
        last_bit <= word[31];
      if (mode == CHECK_SWEEP) begin
        if (valid) history <= word[31:1];
      end else begin
        history <= marker_here ? lane_seed(lane) : next_prbs[31:1];
      end
    end

  // Compare, counting a missing word as all bits wrong
  assign error_valid = valid;
  assign error_bits  = valid ? word ^ expected : {32{mode != CHECK_SWEEP}};

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      errors_seen      <= 1'b0;
      transitions_seen <= 1'b0;
    end else if (clear) begin
      errors_seen      <= 1'b0;
      transitions_seen <= 1'b0;
    end else begin
      if ((valid ? word != expected : mode != CHECK_SWEEP) || misplaced)
        errors_seen <= 1'b1;
      if (transition)
        transitions_seen <= 1'b1;
    end

endmodule
