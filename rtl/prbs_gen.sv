// Pattern generator of one physical lane
module prbs_gen (
  input  logic        clk,
  input  logic        rst_n,
  input  logic [4:0]  lane,
  input  logic [1:0]  pattern,
  input  logic [3:0]  word_index,
  input  logic [3:0]  marker_index,
  input  logic [2:0]  version,
  input  logic        lane_off,
  output logic [31:0] word
);

  import phy_pkg::*;

  logic restart;
  logic [30:0] history;
  logic [31:0] next_prbs;

  // The last word holds the PRBS history, except after a marker, where the lane's seed does
  assign history   = restart ? lane_seed(lane) : word[31:1];
  assign next_prbs = prbs_word(history, pattern == PAT_PRBS31);

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      word    <= '0;
      restart <= 1'b1;
    end else begin
      restart <= pattern != PAT_SWEEP && word_index == 4'd0;
      if (lane == 5'(CLOCK_LANE))
        word <= lane_off ? '0 : CLOCK_WORD;
      else case (pattern)
        // Free-running PRBS7 without markers for the deskew sweep
        PAT_SWEEP: word <= next_prbs;

        // Marker, then the lane's own sequence restarted from its seed
        PAT_MARK, PAT_PRBS31: word <= word_index == 4'd0 ? marker_word(lane, version, marker_index) : next_prbs;

        default: word <= word_index == 4'd0 ? marker_word(lane, version, marker_index) : SORT_WORD;
      endcase
    end

endmodule
