// Sort word source
module sort_gen (
  input  logic        clk,
  input  logic        rst_n,
  output logic [31:0] word
);

  import phy_pkg::*;

  // Two repeats of the 16-bit sort sequence fill each word, so every word is the same
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) word <= '0;
    else        word <= SORT_WORD;

endmodule
