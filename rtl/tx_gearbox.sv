// Transmit gearbox, 32:8 at 2 GHz
module tx_gearbox (
  input  logic        tx_word_clk,
  input  logic        rst_n,
  input  logic [31:0] word,
  input  logic        word_toggle,
  output logic [7:0]  tx_word
);

  logic toggle_sync, toggle_last, locked, load;
  logic [3:0] step;
  logic [23:0] hold;
  logic [7:0] byte_next;

  // Find the word edge from the core clock's own toggle, once after reset. The word is loaded on
  // the edge after the toggle clears its synchroniser, so it has been stable for at least two
  // word clocks, whatever the core clock's latency at this lane.
  bit_sync sync_toggle (.clk(tx_word_clk), .rst_n, .in(word_toggle), .out(toggle_sync));

  assign load = locked ? step[3] : toggle_sync != toggle_last;

  always_ff @(posedge tx_word_clk or negedge rst_n)
    if (!rst_n) begin
      toggle_last <= 1'b0;
      locked      <= 1'b0;
      step        <= 4'b0001;
    end else begin
      toggle_last <= toggle_sync;
      if (load)
        locked <= 1'b1;
      step <= load ? 4'b0001 : {step[2:0], step[3]};
    end

  // Send the first byte at the load and keep the other three, so that nothing is taken from the
  // core word after the load edge
  always_ff @(posedge tx_word_clk or negedge rst_n)
    if (!rst_n) begin
      hold      <= '0;
      byte_next <= '0;
    end else if (load) begin
      hold      <= word[31:8];
      byte_next <= word[7:0];
    end else begin
      hold      <= {8'd0, hold[23:8]};
      byte_next <= hold[7:0];
    end

  // Launch each byte on the falling edge, and ser8 takes it on the second rising edge after.
  // The logic's clock tree delays the launch by 170 to 250 ps at the slow corner, which on a
  // rising edge would put the byte inside ser8's setup window at one corner and not another.
  always_ff @(negedge tx_word_clk or negedge rst_n)
    if (!rst_n) tx_word <= '0;
    else        tx_word <= byte_next;

endmodule
