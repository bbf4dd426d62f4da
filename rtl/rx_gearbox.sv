// Receive gearbox, 8:32 with bit and word slip
module rx_gearbox (
  input  logic        rx_word_clk,
  input  logic        rst_n,
  input  logic [7:0]  rx_word,
  input  logic        search,
  output logic        found,
  output logic [7:0]  aligned,
  output logic [3:0]  position
);

  import phy_pkg::*;

  localparam int SYNC_BITS = $bits(MARKER_SYNC);
  localparam int HALF_BITS = SYNC_BITS / 2;

  logic [7:0] raw0, raw1, raw2, raw3;
  logic [1:0] count2, count3, match_count, hit_count;
  logic [2:0] bit_slip;
  logic [1:0] word_slip;
  logic [15:0] pair;
  logic [1:0] byte_count;
  logic search_sync;
  logic [SYNC_BITS+6:0] window;
  logic [7:0] low_match, high_match, hit, hit_seen;
  logic [2:0] hit_offset, hit_seen_offset, candidate_offset;
  logic candidate, candidate_seen, repeat_due;
  logic [5:0] since_hit;

  bit_sync sync_search (.clk(rx_word_clk), .rst_n(rst_n), .in(search), .out(search_sync));

  // Capture on the rising edge. Each byte keeps the count with which it went through the slip,
  // so that the word slip is taken from the marker's own byte.
  always_ff @(posedge rx_word_clk or negedge rst_n)
    if (!rst_n) begin
      {raw0, raw1, raw2, raw3} <= '0;
      {count2, count3}         <= '0;
    end else begin
      {raw0, raw1, raw2, raw3} <= {rx_word, raw0, raw1, raw2};
      {count2, count3}         <= {byte_count, count2};
    end

  // Apply the bit slip and number the bytes within the word. The byte at the word slip is the
  // last of its word.
  assign pair = {raw0, raw1};

  always_ff @(posedge rx_word_clk or negedge rst_n)
    if (!rst_n) begin
      byte_count <= '0;
      aligned    <= '0;
      position   <= 4'b0001;
    end else begin
      byte_count <= byte_count + 2'd1;
      aligned    <= pair[{1'b0, bit_slip} +: 8];
      position   <= 4'b0001 << (byte_count - word_slip - 2'd1);
    end

  // Compare the window with the marker's sync field at each bit offset of its oldest byte, in
  // two registered halves, because the whole compare is too deep for one word clock
  assign window = (SYNC_BITS + 7)'({raw0, raw1, raw2, raw3});

  always_ff @(posedge rx_word_clk or negedge rst_n)
    if (!rst_n) begin
      low_match   <= '0;
      high_match  <= '0;
      match_count <= '0;
    end else begin
      for (int offset = 0; offset < 8; offset++) begin
        low_match[offset]  <= window[offset +: HALF_BITS] == MARKER_SYNC[HALF_BITS-1:0];
        high_match[offset] <= window[offset + HALF_BITS +: SYNC_BITS - HALF_BITS] ==
                              MARKER_SYNC[SYNC_BITS-1:HALF_BITS];
      end
      match_count <= count3;
    end

  always_comb begin
    hit        = low_match & high_match;
    hit_offset = '0;
    for (int offset = 7; offset >= 0; offset--)
      if (hit[offset]) hit_offset = 3'(offset);
  end

  // Register the hit at the candidate's offset beside hit_seen, because selecting it from hit_seen
  // in front of the slip's load missed setup in the routed slice. The candidate's offset is written
  // at least 63 cycles before the repeat is checked, so the register always holds
  // hit_seen[candidate_offset] when it is read.
  always_ff @(posedge rx_word_clk or negedge rst_n)
    if (!rst_n) begin
      hit_seen        <= '0;
      hit_seen_offset <= '0;
      hit_count       <= '0;
      candidate_seen  <= 1'b0;
    end else begin
      hit_seen        <= hit;
      hit_seen_offset <= hit_offset;
      hit_count       <= match_count;
      candidate_seen  <= hit[candidate_offset];
    end

  // Take a marker once it repeats at the same offset one marker period (64 bytes) later, because
  // PRBS31 data can hold the sync field once. The marker's first byte is the first of its word.
  always_ff @(posedge rx_word_clk or negedge rst_n)
    if (!rst_n) begin
      found            <= 1'b0;
      candidate        <= 1'b0;
      candidate_offset <= '0;
      since_hit        <= '0;
      repeat_due       <= 1'b0;
      bit_slip         <= '0;
      word_slip        <= '0;
    end else if (!search_sync) begin
      found      <= 1'b0;
      candidate  <= 1'b0;
      repeat_due <= 1'b0;
    end else if (!found) begin
      // Note a cycle ahead that the count reaches the marker period
      since_hit  <= since_hit + 6'd1;
      repeat_due <= since_hit == 6'd62;
      if (candidate && repeat_due) begin
        if (candidate_seen) begin
          found     <= 1'b1;
          bit_slip  <= candidate_offset;
          word_slip <= hit_count - 2'd1;
        end
        candidate <= 1'b0;
      end else if (!candidate && |hit_seen) begin
        candidate        <= 1'b1;
        candidate_offset <= hit_seen_offset;
        since_hit        <= '0;
        repeat_due       <= 1'b0;
      end
    end

endmodule
