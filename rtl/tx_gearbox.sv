// Transmit gearbox, 32:8 at 2 GHz
module tx_gearbox #(
  parameter int LANES = 18
) (
  input  logic                  tx_word_clk,
  input  logic                  rst_n,
  input  logic [LANES-1:0][31:0] core_word,
  output logic [LANES-1:0][7:0]  tx_word,
  output logic                  clk_core
);

  logic [1:0] phase;
  logic [LANES-1:0][31:0] hold;

  // Divide by four for the core clock, which rises as phase becomes 2
  always_ff @(posedge tx_word_clk or negedge rst_n)
    if (!rst_n) phase <= '0;
    else        phase <= phase + 2'd1;

  assign clk_core = phase[1];

  // Load two gearbox cycles after the core edge, then send bytes in order
  for (genvar lane = 0; lane < LANES; lane++) begin : lane_gearbox
    logic [31:0] word;
    assign word = core_word[lane];

    always_ff @(posedge tx_word_clk or negedge rst_n)
      if (!rst_n) begin
        hold[lane]    <= '0;
        tx_word[lane] <= '0;
      end else if (phase == 2'd3) begin
        hold[lane]    <= word;
        tx_word[lane] <= word[7:0];
      end else begin
        tx_word[lane] <= hold[lane][8 * (int'(phase) + 1) +: 8];
      end
  end

endmodule
