// Word FIFO with Gray pointers
module async_fifo #(
  parameter int WIDTH      = 32,
  parameter int ADDR_BITS  = 3
) (
  input  logic             wclk,
  input  logic             wrst_n,
  input  logic             wr_en,
  input  logic [WIDTH-1:0] wr_data,

  input  logic             rclk,
  input  logic             rrst_n,
  input  logic             rd_en,
  output logic [WIDTH-1:0] rd_data,
  output logic             rd_valid,
  output logic [ADDR_BITS:0] level
);

  localparam int DEPTH = 1 << ADDR_BITS;

  logic [WIDTH-1:0] memory [DEPTH];
  logic [ADDR_BITS:0] wr_bin, wr_gray, rd_bin, rd_gray;
  logic [ADDR_BITS:0] wr_gray_sync, rd_gray_sync, wr_bin_sync;
  logic full, empty;

  function automatic logic [ADDR_BITS:0] to_gray(input logic [ADDR_BITS:0] bin);
    return bin ^ (bin >> 1);
  endfunction

  function automatic logic [ADDR_BITS:0] from_gray(input logic [ADDR_BITS:0] gray);
    logic [ADDR_BITS:0] bin;
    bin[ADDR_BITS] = gray[ADDR_BITS];
    for (int i = ADDR_BITS - 1; i >= 0; i--)
      bin[i] = bin[i+1] ^ gray[i];
    return bin;
  endfunction

  // Write side
  assign full = wr_gray == {~rd_gray_sync[ADDR_BITS:ADDR_BITS-1], rd_gray_sync[ADDR_BITS-2:0]};

  always_ff @(posedge wclk or negedge wrst_n)
    if (!wrst_n) begin
      wr_bin  <= '0;
      wr_gray <= '0;
    end else if (wr_en && !full) begin
      wr_bin  <= wr_bin + 1'b1;
      wr_gray <= to_gray(wr_bin + 1'b1);
    end

  always_ff @(posedge wclk or negedge wrst_n)
    if (!wrst_n) begin
      for (int i = 0; i < DEPTH; i++)
        memory[i] <= '0;
    end else if (wr_en && !full) begin
      memory[wr_bin[ADDR_BITS-1:0]] <= wr_data;
    end

  bit_sync #(.WIDTH(ADDR_BITS + 1)) sync_rd (.clk(wclk), .rst_n(wrst_n), .in(rd_gray), .out(rd_gray_sync));

  // Read side
  bit_sync #(.WIDTH(ADDR_BITS + 1)) sync_wr (.clk(rclk), .rst_n(rrst_n), .in(wr_gray), .out(wr_gray_sync));

  assign wr_bin_sync = from_gray(wr_gray_sync);
  assign empty = wr_gray_sync == rd_gray;
  assign level = wr_bin_sync - rd_bin;

  always_ff @(posedge rclk or negedge rrst_n)
    if (!rrst_n) begin
      rd_bin   <= '0;
      rd_gray  <= '0;
      rd_data  <= '0;
      rd_valid <= 1'b0;
    end else begin
      rd_valid <= rd_en && !empty;
      if (rd_en && !empty) begin
        rd_data <= memory[rd_bin[ADDR_BITS-1:0]];
        rd_bin  <= rd_bin + 1'b1;
        rd_gray <= to_gray(rd_bin + 1'b1);
      end
    end

endmodule
