// Pattern generator of one logical lane
module prbs_gen (
  input  logic        clk,
  input  logic        rst_n,
  input  logic [4:0]  lane,
  input  logic [1:0]  pattern,
  input  logic [3:0]  word_index,
  input  logic [3:0]  marker_index,
  input  logic [2:0]  version,
  input  logic [31:0] sort_word,
  output logic [31:0] word
);

  import phy_pkg::*;

  logic [30:0] history;
  logic [31:0] next_prbs;

  assign next_prbs = prbs_word(history, pattern == PAT_PRBS31);

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      history <= lane_seed(lane);
      word    <= '0;
    end else begin
      case (pattern)
        // Free-running PRBS7 without markers for the deskew sweep
        PAT_SWEEP: begin
          word    <= next_prbs;
          history <= next_prbs[31:1];
        end

        // Marker, then the lane's own sequence restarted from its seed
        PAT_MARK, PAT_PRBS31: begin
          if (word_index == 4'd0) begin
            word    <= marker_word(lane, version, marker_index);
            history <= lane_seed(lane);
          end else begin
            word    <= next_prbs;
            history <= next_prbs[31:1];
          end
        end

        default: begin
          word <= word_index == 4'd0 ? marker_word(lane, version, marker_index) : sort_word;
        end
      endcase
    end

endmodule
