// Sideband link between the dies
module sideband (
  input  logic        clk,
  input  logic        rst_n,
  output logic [1:0]  sb_tx,
  input  logic [1:0]  sb_rx,

  input  logic        send_toggle,
  input  logic [18:0] send_message,
  output logic        done_toggle,
  output logic        done_ok,
  input  logic [15:0] ack_timeout,
  input  logic [3:0]  retries,

  output logic        receive_toggle,
  output logic [2:0]  receive_type,
  output logic [12:0] receive_payload
);

  import phy_pkg::*;

  localparam int MESSAGE_BITS = 20;
  localparam int GAP_CYCLES   = 8;
  localparam int IDLE_CYCLES  = 4;

  typedef enum logic [1:0] {OWN_IDLE, OWN_QUEUED, OWN_WAIT} own_state_t;

  own_state_t own_state;
  logic [18:0] own_message, ack_message;
  logic ack_pending;
  logic [15:0] ack_timer;
  logic [3:0] tries;
  logic send_sync, send_seen;

  logic [19:0] shift_out;
  logic [4:0] bits_left;
  logic half;
  logic [3:0] gap;
  logic data, strobe;

  logic [1:0] rx_sync;
  logic rx_parity_last;
  logic [18:0] shift_in;
  logic [4:0] bits_in;
  logic [3:0] idle_count;
  logic [19:0] message_in;
  logic bit_arrived, message_arrived, ack_matches;

  assign sb_tx = {strobe, data};

  bit_sync sync_send (.clk(clk), .rst_n(rst_n), .in(send_toggle), .out(send_sync));
  bit_sync #(.WIDTH(2)) sync_rx (.clk(clk), .rst_n(rst_n), .in(sb_rx), .out(rx_sync));

  // Take a bit whenever data xor strobe changes
  assign bit_arrived     = (rx_sync[0] ^ rx_sync[1]) != rx_parity_last;
  assign message_in      = {shift_in, rx_sync[0]};
  assign message_arrived = bit_arrived && bits_in == 5'(MESSAGE_BITS - 1) && ^message_in == 1'b0;
  assign ack_matches     = message_in[19:17] == MSG_ACK && own_state == OWN_WAIT &&
                           message_in[16:14] == own_message[18:16] && message_in[13:1] == own_message[12:0];

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      rx_parity_last  <= 1'b0;
      shift_in        <= '0;
      bits_in         <= '0;
      idle_count      <= '0;
      receive_toggle  <= 1'b0;
      receive_type    <= '0;
      receive_payload <= '0;
    end else begin
      rx_parity_last <= rx_sync[0] ^ rx_sync[1];
      if (bit_arrived) begin
        idle_count <= '0;
        shift_in   <= message_in[18:0];
        bits_in    <= bits_in == 5'(MESSAGE_BITS - 1) ? '0 : bits_in + 5'd1;
      end else if (idle_count == 4'(IDLE_CYCLES)) begin
        // A bit arrives every two cycles inside a message, so a longer gap ends a partial one
        bits_in <= '0;
      end else begin
        idle_count <= idle_count + 4'd1;
      end

      if (message_arrived && message_in[19:17] != MSG_ACK) begin
        receive_toggle  <= ~receive_toggle;
        receive_type    <= message_in[19:17];
        receive_payload <= message_in[13:1];
      end
    end

  // Queue, send and retry own message until acknowledged
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      own_state   <= OWN_IDLE;
      own_message <= '0;
      send_seen   <= 1'b0;
      ack_timer   <= '0;
      tries       <= '0;
      done_toggle <= 1'b0;
      done_ok     <= 1'b0;
    end else begin
      send_seen <= send_sync;
      if (send_sync != send_seen) begin
        own_message <= send_message;
        own_state   <= OWN_QUEUED;
        tries       <= '0;
      end else if (own_state == OWN_WAIT) begin
        ack_timer <= ack_timer + 16'd1;
        if (message_arrived && ack_matches) begin
          own_state   <= OWN_IDLE;
          done_ok     <= 1'b1;
          done_toggle <= ~done_toggle;
        end else if (ack_timer >= ack_timeout) begin
          if (tries < retries) begin
            own_state <= OWN_QUEUED;
            tries     <= tries + 4'd1;
          end else begin
            own_state   <= OWN_IDLE;
            done_ok     <= 1'b0;
            done_toggle <= ~done_toggle;
          end
        end
      end else if (own_state == OWN_QUEUED && bits_left == '0 && gap == '0 && !ack_pending) begin
        own_state <= OWN_WAIT;
        ack_timer <= '0;
      end
    end

  // Acknowledge every good message other than an acknowledgement
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      ack_pending <= 1'b0;
      ack_message <= '0;
    end else if (message_arrived && message_in[19:17] != MSG_ACK) begin
      ack_pending <= 1'b1;
      ack_message <= {MSG_ACK, message_in[19:17], message_in[13:1]};
    end else if (bits_left == '0 && gap == '0) begin
      ack_pending <= 1'b0;
    end

  // Send two cycles a bit, data-strobe coded, most significant bit first
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      shift_out <= '0;
      bits_left <= '0;
      half      <= 1'b0;
      gap       <= '0;
      data      <= 1'b0;
      strobe    <= 1'b0;
    end else if (bits_left != '0) begin
      half <= ~half;
      if (!half) begin
        data      <= shift_out[19];
        strobe    <= shift_out[19] == data ? ~strobe : strobe;
        shift_out <= {shift_out[18:0], 1'b0};
      end else begin
        bits_left <= bits_left - 5'd1;
        if (bits_left == 5'd1) gap <= 4'(GAP_CYCLES);
      end
    end else if (gap != '0) begin
      gap <= gap - 4'd1;
    end else if (ack_pending) begin
      shift_out <= {ack_message, ^ack_message};
      bits_left <= 5'(MESSAGE_BITS);
      half      <= 1'b0;
    end else if (own_state == OWN_QUEUED) begin
      shift_out <= {own_message, ^own_message};
      bits_left <= 5'(MESSAGE_BITS);
      half      <= 1'b0;
    end

endmodule
