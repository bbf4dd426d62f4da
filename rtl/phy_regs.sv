// PHY register block
module phy_regs (
  input  logic              clk,
  input  logic              rst_n,

  // APB
  input  logic              psel,
  input  logic              penable,
  input  logic              pwrite,
  input  logic [7:0]        paddr,
  input  logic [31:0]       pwdata,
  output logic [31:0]       prdata,
  output logic              pready,
  output logic              pslverr,

  // Commands to the sequencer
  output logic              command_toggle,
  output logic [2:0]        command,
  output logic              abort_toggle,
  output logic              repair_enable,
  output logic              prbs31_enable,
  output logic [15:0]       wait_timeout,
  output logic [15:0]       ack_timeout,
  output logic [3:0]        ack_retries,
  output logic [6:0]        drift_allowance,
  output logic [6:0]        hop_margin,
  output logic [6:0]        recentre_window,
  output logic [15:0]       sort_words,
  output logic [2:0]        zcode,
  output logic              firmware_picks,

  // Sequencer results, stable when its done toggle flips
  input  logic              done_toggle,
  input  logic              result_ok,
  input  logic [3:0]        result_reason,
  input  logic [16:0]       lane_fail,
  input  logic [4:0]        repair_map,
  input  logic [2:0]        version,
  input  logic              sort_done,
  input  logic [3:0]        attempts,
  input  logic              core_running,
  input  logic              clock_present,
  input  logic              pick_toggle,

  // Fetch of a lane's word, held from the toggle until it is answered
  output logic              fetch_toggle,
  output logic [4:0]        fetch_lane,
  output logic [2:0]        fetch_word,
  output logic              fetch_store,
  output logic [16:0]       pick,
  input  logic              fetch_done_toggle,
  input  logic [8:0]        fetch_echo,
  input  logic [31:0]       fetch_data
);

  localparam logic [3:0] REASON_TIMEOUT       = 4'd1;
  localparam logic [3:0] REASON_NO_CORE_CLOCK = 4'd2;

  localparam logic [7:0] ADDR_CTRL      = 8'h00;
  localparam logic [7:0] ADDR_STATUS    = 8'h04;
  localparam logic [7:0] ADDR_LANE_FAIL = 8'h08;
  localparam logic [7:0] ADDR_TRAIN_TO  = 8'h0C;
  localparam logic [7:0] ADDR_WAIT_TO   = 8'h10;
  localparam logic [7:0] ADDR_SIDEBAND  = 8'h14;
  localparam logic [7:0] ADDR_DRIFT     = 8'h18;
  localparam logic [7:0] ADDR_SORT      = 8'h1C;
  localparam logic [7:0] ADDR_ID        = 8'h74;
  localparam logic [7:0] ADDR_ZCODE     = 8'h78;
  localparam logic [7:0] ADDR_FETCH     = 8'h80;
  localparam logic [7:0] ADDR_DATA      = 8'h84;
  localparam logic [7:0] ADDR_PICK      = 8'h88;

  localparam logic [2:0] CMD_CONTINUE = 3'd6;

  logic busy, passed, failed, done_sync, done_seen;
  logic [3:0] reason;
  logic [15:0] train_timeout, watchdog;
  logic [16:0] lane_fail_held;
  logic [4:0] map_held;
  logic [2:0] version_held;
  logic sort_done_held;
  logic [3:0] attempts_held;
  logic write, read;
  logic pick_wait, pick_sync, pick_seen, resume;
  logic fetch_done_sync, fetch_done_seen, fetch_valid;
  logic [8:0] echo_held;
  logic [31:0] data_held;

  bit_sync sync_done (.clk(clk), .rst_n(rst_n), .in(done_toggle), .out(done_sync));
  bit_sync sync_pick (.clk(clk), .rst_n(rst_n), .in(pick_toggle), .out(pick_sync));
  bit_sync sync_fetch_done (.clk(clk), .rst_n(rst_n), .in(fetch_done_toggle), .out(fetch_done_sync));

  // Every access completes in its access phase
  assign pready  = 1'b1;
  assign pslverr = 1'b0;
  assign write   = psel && penable && pwrite;
  assign read    = psel && !pwrite;
  assign resume  = write && paddr == ADDR_CTRL && pwdata[5] && pick_wait;

  // Control and settings
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      command_toggle  <= 1'b0;
      command         <= '0;
      repair_enable   <= 1'b1;
      prbs31_enable   <= 1'b0;
      train_timeout   <= 16'd4000;
      wait_timeout    <= 16'd2048;
      ack_timeout     <= 16'd200;
      ack_retries     <= 4'd15;
      drift_allowance <= 7'd16;
      hop_margin      <= 7'd6;
      recentre_window <= 7'd12;
      sort_words      <= 16'd1024;
      zcode           <= 3'd4;
      firmware_picks  <= 1'b0;
      pick            <= '0;
    end else if (write) begin
      case (paddr)
        ADDR_CTRL: begin
          repair_enable  <= pwdata[8];
          prbs31_enable  <= pwdata[9];
          firmware_picks <= pwdata[10];
          for (int bit_index = 4; bit_index >= 0; bit_index--)
            if (pwdata[bit_index] && !busy) begin
              command        <= 3'(bit_index + 1);
              command_toggle <= ~command_toggle;
            end
          if (resume) begin
            command        <= CMD_CONTINUE;
            command_toggle <= ~command_toggle;
          end
        end
        ADDR_TRAIN_TO: train_timeout <= pwdata[15:0];
        ADDR_WAIT_TO:  wait_timeout  <= pwdata[15:0];
        ADDR_SIDEBAND: {ack_retries, ack_timeout} <= pwdata[19:0];
        ADDR_DRIFT: begin
          drift_allowance <= pwdata[6:0];
          hop_margin      <= pwdata[14:8];
          recentre_window <= pwdata[22:16];
        end
        ADDR_SORT:     sort_words <= pwdata[15:0];
        ADDR_ZCODE:    zcode      <= pwdata[2:0];
        ADDR_PICK:     pick       <= {pwdata[31], pwdata[21:16], pwdata[12:8], pwdata[4:0]};
        default: ;
      endcase
    end

  // Sequence status with its own watchdog on clk_apb
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      busy           <= 1'b0;
      passed         <= 1'b0;
      failed         <= 1'b0;
      reason         <= '0;
      watchdog       <= '0;
      done_seen      <= 1'b0;
      abort_toggle   <= 1'b0;
      lane_fail_held <= '0;
      map_held       <= 5'd16;
      version_held   <= '0;
      sort_done_held <= 1'b0;
      attempts_held  <= '0;
      pick_seen      <= 1'b0;
      pick_wait      <= 1'b0;
    end else begin
      done_seen <= done_sync;
      pick_seen <= pick_sync;
      if (busy && pick_sync != pick_seen)
        pick_wait <= 1'b1;
      else if (resume)
        pick_wait <= 1'b0;
      if (write && paddr == ADDR_CTRL && |pwdata[4:0] && !busy) begin
        busy      <= 1'b1;
        passed    <= 1'b0;
        failed    <= 1'b0;
        reason    <= '0;
        watchdog  <= '0;
        pick_wait <= 1'b0;
      end else if (busy && done_sync != done_seen) begin
        busy           <= 1'b0;
        pick_wait      <= 1'b0;
        passed         <= result_ok;
        failed         <= !result_ok;
        reason         <= result_reason;
        lane_fail_held <= lane_fail;
        map_held       <= repair_map;
        version_held   <= version;
        sort_done_held <= sort_done;
        attempts_held  <= attempts;
      end else if (busy) begin
        watchdog <= watchdog + 16'd1;
        if (watchdog >= train_timeout) begin
          busy         <= 1'b0;
          pick_wait    <= 1'b0;
          failed       <= 1'b1;
          reason       <= core_running ? REASON_TIMEOUT : REASON_NO_CORE_CLOCK;
          abort_toggle <= ~abort_toggle;
        end
      end
    end

  // Fetch of a lane's word. A write starts the fetch and clears valid, and the answer is valid only
  // when it echoes the latest request. The request registers hold until the next write, so the
  // core may take them at any time after their toggle.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      fetch_toggle    <= 1'b0;
      fetch_lane      <= '0;
      fetch_word      <= '0;
      fetch_store     <= 1'b0;
      fetch_done_seen <= 1'b0;
      fetch_valid     <= 1'b0;
      echo_held       <= '0;
      data_held       <= '1;
    end else begin
      fetch_done_seen <= fetch_done_sync;
      if (write && paddr == ADDR_FETCH) begin
        fetch_lane   <= pwdata[4:0];
        fetch_word   <= pwdata[10:8];
        fetch_store  <= pwdata[16];
        fetch_toggle <= ~fetch_toggle;
        fetch_valid  <= 1'b0;
      end else if (fetch_done_sync != fetch_done_seen) begin
        echo_held   <= fetch_echo;
        data_held   <= fetch_data;
        fetch_valid <= fetch_done_sync == fetch_toggle && fetch_echo == {fetch_store, fetch_word, fetch_lane};
      end
    end

  // Read
  always_comb begin
    prdata = '0;
    if (read)
      case (paddr)
        ADDR_CTRL:      prdata = {21'd0, firmware_picks, prbs31_enable, repair_enable, 8'd0};
        ADDR_STATUS:    prdata = {7'd0, pick_wait, attempts_held, version_held, map_held, map_held != 5'd16,
                                  sort_done_held, clock_present, core_running, reason, 1'b0,
                                  failed, passed, busy};
        ADDR_LANE_FAIL: prdata = {15'd0, lane_fail_held};
        ADDR_TRAIN_TO:  prdata = {16'd0, train_timeout};
        ADDR_WAIT_TO:   prdata = {16'd0, wait_timeout};
        ADDR_SIDEBAND:  prdata = {12'd0, ack_retries, ack_timeout};
        ADDR_DRIFT:     prdata = {9'd0, recentre_window, 1'b0, hop_margin, 1'b0, drift_allowance};
        ADDR_SORT:      prdata = {16'd0, sort_words};
        ADDR_ID:        prdata = 32'h5048_0117;
        ADDR_ZCODE:     prdata = {29'd0, zcode};
        ADDR_FETCH:     prdata = {fetch_valid, 14'd0, echo_held[8], 5'd0, echo_held[7:5], 3'd0, echo_held[4:0]};
        ADDR_DATA:      prdata = fetch_valid ? data_held : '1;
        ADDR_PICK:      prdata = {pick[16], 9'd0, pick[15:10], 3'd0, pick[9:5], 3'd0, pick[4:0]};
        default:        prdata = '0;
      endcase
  end

endmodule
