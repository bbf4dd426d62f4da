// Word FIFO with Gray pointers
module async_fifo #(
  parameter int ADDR_BITS = 3
) (
  input  logic                 wclk,
  input  logic                 wrst_n,
  input  logic [7:0]           wr_byte,
  input  logic [3:0]           wr_position,

  input  logic                 rclk,
  input  logic                 rrst_n,
  input  logic                 rd_en,
  output logic [31:0]          rd_data,
  output logic                 rd_valid
);

  localparam int DEPTH = 1 << ADDR_BITS;

  logic [3:0][7:0] memory [DEPTH];
  logic [ADDR_BITS:0] wr_bin /*verilator public_flat_rd*/;
  logic [ADDR_BITS:0] wr_gray_now, wr_gray_after, wr_gray, rd_bin, rd_gray;
  logic [ADDR_BITS:0] wr_gray_sync, rd_gray_sync /*verilator public_flat_rd*/;
  logic [DEPTH-1:0] wr_slot;
  logic [3:0] byte_write [DEPTH];
  logic [7:0] byte_held;
  logic room, empty, keep, write, advance;

  function automatic logic [ADDR_BITS:0] to_gray(input logic [ADDR_BITS:0] bin);
    return bin ^ (bin >> 1);
  endfunction

  // Write side, one byte a word clock into the slot being filled
  assign write   = wr_position[0] ? room : keep;
  assign advance = keep && wr_position[3];

  // Decide at the first byte whether the word fits, so a full FIFO drops whole words. The room
  // is judged a word clock ahead, from the pointer's Gray code before and after its next step,
  // to keep the compare out of the pointer's own loop. The read pointer only moves on, so the
  // earlier look is never too hopeful. The slot being filled is also kept one-hot.
  always_ff @(posedge wclk or negedge wrst_n)
    if (!wrst_n) begin
      keep          <= 1'b0;
      room          <= 1'b1;
      wr_bin        <= '0;
      wr_gray_now   <= '0;
      wr_gray_after <= to_gray((ADDR_BITS + 1)'(1));
      wr_slot       <= DEPTH'(1);
    end else begin
      room <= (advance ? wr_gray_after : wr_gray_now) !=
              {~rd_gray_sync[ADDR_BITS:ADDR_BITS-1], rd_gray_sync[ADDR_BITS-2:0]};
      if (wr_position[0])
        keep <= room;
      if (advance) begin
        wr_bin        <= wr_bin + 1'b1;
        wr_gray_now   <= wr_gray_after;
        wr_gray_after <= to_gray(wr_bin + (ADDR_BITS + 1)'(2));
        wr_slot       <= {wr_slot[DEPTH-2:0], wr_slot[DEPTH-1]};
      end
    end

  // Write each byte a word clock after it arrives, from a registered enable for every byte of
  // every slot, because the enables' decode and fanout do not fit in the same word clock. The
  // pointer that the reader sees follows a word clock behind too, so it moves on the edge that
  // writes the word's last byte.
  always_ff @(posedge wclk or negedge wrst_n)
    if (!wrst_n) begin
      for (int i = 0; i < DEPTH; i++)
        byte_write[i] <= '0;
      wr_gray <= '0;
    end else begin
      wr_gray <= wr_gray_now;
      for (int i = 0; i < DEPTH; i++)
        for (int b = 0; b < 4; b++)
          byte_write[i][b] <= write && wr_slot[i] && wr_position[b];
    end

  // Leave the memory without a reset, which lets it map onto flip-flops with a true output and
  // no inverter. A slot is read only after all four of its bytes have been written.
  always_ff @(posedge wclk) begin
    byte_held <= wr_byte;
    for (int i = 0; i < DEPTH; i++)
      for (int b = 0; b < 4; b++)
        if (byte_write[i][b])
          memory[i][b] <= byte_held;
  end

  bit_sync #(.WIDTH(ADDR_BITS + 1)) sync_rd (.clk(wclk), .rst_n(wrst_n), .in(rd_gray), .out(rd_gray_sync));

  // Read side
  bit_sync #(.WIDTH(ADDR_BITS + 1)) sync_wr (.clk(rclk), .rst_n(rrst_n), .in(wr_gray), .out(wr_gray_sync));

  assign empty = wr_gray_sync == rd_gray;

  // Take the word out of its slot into a register of the read clock, and hand the slot back to
  // the write side on that same edge, so the slot cannot be refilled before its word is held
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
