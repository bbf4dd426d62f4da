// PHY slice constants and word formats
package phy_pkg;

  localparam int DATA_LANES = 16;
  localparam int SPARE_LANE = 16;
  localparam int CLOCK_LANE = 17;
  localparam int RX_LANES   = 17;
  localparam int TX_LANES   = 18;
  localparam int NO_REPAIR  = 16;

  // Transmit patterns
  localparam logic [1:0] PAT_SWEEP  = 2'd0;
  localparam logic [1:0] PAT_MARK   = 2'd1;
  localparam logic [1:0] PAT_PRBS31 = 2'd2;
  localparam logic [1:0] PAT_SORT   = 2'd3;

  // Training commands to the slices' lane_train
  localparam logic [3:0] OP_NONE      = 4'd0;
  localparam logic [3:0] OP_BEGIN     = 4'd1;
  localparam logic [3:0] OP_SET       = 4'd2;
  localparam logic [3:0] OP_JUDGE     = 4'd3;
  localparam logic [3:0] OP_PICK      = 4'd4;
  localparam logic [3:0] OP_CENTRE    = 4'd5;
  localparam logic [3:0] OP_SEE       = 4'd6;
  localparam logic [3:0] OP_HOLD      = 4'd7;
  localparam logic [3:0] OP_RC_BEGIN  = 4'd8;
  localparam logic [3:0] OP_RC_SET    = 4'd9;
  localparam logic [3:0] OP_RC_JUDGE  = 4'd10;
  localparam logic [3:0] OP_RC_EXTEND = 4'd11;
  localparam logic [3:0] OP_RC_STEP   = 4'd12;
  localparam logic [3:0] OP_RC_PICK   = 4'd13;

  // Sideband message types
  localparam logic [2:0] MSG_PATTERN = 3'd1;
  localparam logic [2:0] MSG_REPAIR  = 3'd2;
  localparam logic [2:0] MSG_ACK     = 3'd3;

  // Sort pattern, serial order 0011111011000001, bit 0 sent first
  localparam logic [15:0] SORT_HALF = 16'b1000_0011_0111_1100;
  localparam logic [31:0] SORT_WORD = {SORT_HALF, SORT_HALF};

  // Clock lane word, sent by the slice whose generator carries lane 17
  localparam logic [31:0] CLOCK_WORD = 32'hAAAA_AAAA;

  // Marker sync field. Sixteen ones and four zeros never occur in PRBS7 or the sort pattern.
  localparam logic [19:0] MARKER_SYNC = 20'h0FFFF;

  function automatic logic [31:0] marker_word(input logic [4:0] lane, input logic [2:0] version,
                                              input logic [3:0] index);
    return {index, version, lane, MARKER_SYNC};
  endfunction

  function automatic logic is_marker(input logic [31:0] word);
    return word[19:0] == MARKER_SYNC;
  endfunction

  // Logical lane carried by a physical lane under a repair map: its own below the failed lane, the
  // one below above it, and the spare's number on the failed lane itself, which no checker judges
  function automatic logic [4:0] lane_carried(input logic [4:0] physical, input logic [4:0] failed);
    if (physical < failed)
      return physical;
    else if (physical == failed)
      return 5'(SPARE_LANE);
    else
      return physical - 5'd1;
  endfunction

  // Seed of each logical lane. PRBS7 starts from the top seven bits, which are never zero.
  function automatic logic [30:0] lane_seed(input logic [4:0] lane);
    return {2'b01, lane + 5'd1, 24'h5A3C96 ^ {lane, lane, lane, lane, 4'h0}};
  endfunction

  // Next 32 bits of PRBS7 (x^7 + x^6 + 1) or PRBS31 (x^31 + x^28 + 1).
  // history[30] is the latest bit, so the result's bit 0 is sent first. Each polynomial runs its
  // own recurrence and only the results are selected, because a select inside the recurrence
  // would be repeated along every chain.
  function automatic logic [31:0] prbs_word(input logic [30:0] history, input logic use_prbs31);
    logic [62:0] short_bits, long_bits;
    short_bits[30:0] = history;
    long_bits[30:0]  = history;
    for (int i = 31; i < 63; i++) begin
      short_bits[i] = short_bits[i-7] ^ short_bits[i-6];
      long_bits[i]  = long_bits[i-31] ^ long_bits[i-28];
    end
    return use_prbs31 ? long_bits[62:31] : short_bits[62:31];
  endfunction

  // Population count as an adder tree
  function automatic logic [5:0] count_ones(input logic [31:0] word);
    logic [15:0][1:0] pairs;
    logic [7:0][2:0] quads;
    logic [3:0][3:0] octets;
    logic [1:0][4:0] halves;
    for (int i = 0; i < 16; i++) pairs[i]  = {1'b0, word[2*i]} + {1'b0, word[2*i+1]};
    for (int i = 0; i < 8; i++)  quads[i]  = {1'b0, pairs[2*i]} + {1'b0, pairs[2*i+1]};
    for (int i = 0; i < 4; i++)  octets[i] = {1'b0, quads[2*i]} + {1'b0, quads[2*i+1]};
    for (int i = 0; i < 2; i++)  halves[i] = {1'b0, octets[2*i]} + {1'b0, octets[2*i+1]};
    return {1'b0, halves[0]} + {1'b0, halves[1]};
  endfunction

endpackage
