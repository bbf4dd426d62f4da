// Common logic of the PHY: sequencer, registers, sideband, resets and clocks
module phy_core (
  // Register port
  input  logic              clk_apb,
  input  logic              rst_n,
  input  logic              psel,
  input  logic              penable,
  input  logic              pwrite,
  input  logic [7:0]        paddr,
  input  logic [31:0]       pwdata,
  output logic [31:0]       prdata,
  output logic              pready,
  output logic              pslverr,

  // Sideband to the other die
  output logic [1:0]        sb_tx,
  input  logic [1:0]        sb_rx,

  // Clock lane 17 and the controls shared by every lane
  input  logic              tx_word_clk,
  output logic              tx_rstb,
  output logic [2:0]        zcode,
  input  logic              clock_rx_word_clk,
  output logic              rx_rstb,
  output logic              rx_clk_en,
  output logic              lb_en,

  // Slice clock and resets
  output logic              clk_core,
  output logic              core_rst_n,
  output logic              tx_rst_n,

  // Slice controls, one a slice or one for all, on clk_core
  output logic [3:0]        train_op,
  output logic [16:0]       train_argument,
  output logic [16:0]       pick_store,
  output logic [1:0]        fetch_word,
  output logic [17:0]       lane_off,
  output logic [17:0][4:0]  tx_lane,
  output logic [1:0]        tx_pattern,
  output logic [3:0]        tx_index,
  output logic [3:0]        tx_marker,
  output logic [2:0]        tx_version,
  output logic              rx_release,
  output logic              search,
  output logic              fifo_reset,
  output logic              read,
  output logic [16:0][4:0]  check_lane,
  output logic [1:0]        check_mode,
  output logic              check_prbs31,
  output logic              check_clear,
  output logic [3:0]        check_index /*verilator public_flat_rd*/,
  output logic [3:0]        check_marker,
  output logic [2:0]        check_version,
  output logic              count_clear,
  output logic              count_preset,
  output logic              count_sort,
  output logic              count_run,
  output logic              count_freeze,

  // Slice status, on clk_core
  input  logic [16:0]       found,
  input  logic [16:0]       marker,
  input  logic [16:0][6:0]  marker_field,
  input  logic [16:0]       errors_seen,
  input  logic [16:0]       train_failed,
  input  logic [16:0]       train_active,
  input  logic [16:0]       train_hop,
  input  logic [16:0]       train_lost,
  input  logic [16:0]       marker_seen,
  input  logic [16:0][3:0]  marker_phase,
  input  logic [16:0][31:0] readback
);

  import phy_pkg::*;

  // Resets and clocks
  logic apb_rst_n, clock_lane_rst_n, divider_rst_n;
  logic [3:0] tx_release;
  logic [1:0] phase;

  // Register and sequencer wires
  logic command_toggle, abort_toggle, repair_enable, prbs31_enable;
  logic [2:0] command;
  logic [15:0] wait_timeout, ack_timeout, sort_words;
  logic [3:0] ack_retries;
  logic [6:0] drift_allowance, hop_margin, recentre_window;
  logic done_toggle, result_ok, sort_done;
  logic [3:0] result_reason, attempts;
  logic [16:0] lane_fail;
  logic core_running, clock_present;
  logic firmware_picks, pick_toggle;

  // Fetch of a lane's word
  logic fetch_toggle, fetch_store, fetch_done_toggle;
  logic [4:0] fetch_lane;
  logic [2:0] fetch_number;
  logic [16:0] pick;
  logic fetch_sync, fetch_seen, fetch_busy, store_request, store_done;
  logic [2:0] fetch_count;
  logic [8:0] fetch_echo;
  logic [31:0] fetch_data;

  logic send_toggle, send_done_toggle, send_done_ok;
  logic [18:0] send_message;
  logic receive_toggle;
  logic [2:0] receive_type;
  logic [12:0] receive_payload;

  logic tx_clock_en;
  logic [3:0] word_index, marker_index;
  logic [4:0] rx_map;
  logic [2:0] rx_version;
  logic local_pattern_en;
  logic [1:0] local_pattern;
  logic sort_mode;
  logic [4:0] map_status;
  logic [2:0] version_status;

  // Slice status as registered at the core
  logic [16:0] found_status, marker_status, errors_status;
  logic [16:0][6:0] field_status;
  logic [16:0] failed_status, active_status, hop_status, lost_status, seen_status;
  logic [16:0][3:0] phase_status;

  // Transmit control
  logic receive_sync, receive_seen;
  logic [1:0] far_pattern;
  logic [4:0] tx_map, tx_pending_map, tx_failed;
  logic [2:0] tx_version_reg, tx_pending_version;
  logic [3:0] tx_pending_index, tx_word_index, tx_marker_index;
  logic tx_pending, tx_commit;

  // Release the APB side, then the transmit clock, then the core a few word clocks later
  reset_sync sync_apb_reset (.clk(clk_apb), .arst_n(rst_n), .rst_n(apb_rst_n));

  always_ff @(posedge clk_apb or negedge apb_rst_n)
    if (!apb_rst_n) begin
      tx_release <= '0;
      tx_rstb    <= 1'b0;
    end else begin
      if (tx_release != 4'hF) tx_release <= tx_release + 4'd1;
      tx_rstb <= tx_release == 4'hF;
    end

  reset_sync #(.STAGES(4)) sync_gearbox_reset (.clk(tx_word_clk), .arst_n(tx_rstb), .rst_n(tx_rst_n));
  reset_sync #(.STAGES(3)) sync_core_reset (.clk(clk_core), .arst_n(tx_rst_n), .rst_n(core_rst_n));

  // Divide by four for the core clock, which rises as phase becomes 2
  always_ff @(posedge tx_word_clk or negedge tx_rst_n)
    if (!tx_rst_n) divider_rst_n <= 1'b0;
    else           divider_rst_n <= 1'b1;

  always_ff @(posedge tx_word_clk or negedge divider_rst_n)
    if (!divider_rst_n) phase <= '0;
    else                phase <= phase + 2'd1;

  assign clk_core = phase[1];

  // Core clock running, seen from clk_apb
  logic [3:0] core_divider;
  logic core_tick, core_tick_last;
  logic [5:0] core_quiet;

  always_ff @(posedge clk_core or negedge core_rst_n)
    if (!core_rst_n) core_divider <= '0;
    else             core_divider <= core_divider + 4'd1;

  bit_sync sync_core_tick (.clk(clk_apb), .rst_n(apb_rst_n), .in(core_divider[3]), .out(core_tick));

  always_ff @(posedge clk_apb or negedge apb_rst_n)
    if (!apb_rst_n) begin
      core_tick_last <= 1'b0;
      core_quiet     <= 6'd63;
    end else begin
      core_tick_last <= core_tick;
      core_quiet     <= core_tick != core_tick_last ? '0 : (core_quiet == 6'd63 ? core_quiet : core_quiet + 6'd1);
    end

  assign core_running = core_quiet < 6'd32;

  // Clock lane present, seen from clk_apb
  logic [5:0] clock_divider;
  logic clock_tick, clock_tick_last;
  logic [5:0] clock_quiet;

  reset_sync sync_clock_lane_reset (.clk(clock_rx_word_clk), .arst_n(apb_rst_n), .rst_n(clock_lane_rst_n));

  always_ff @(posedge clock_rx_word_clk or negedge clock_lane_rst_n)
    if (!clock_lane_rst_n) clock_divider <= '0;
    else                   clock_divider <= clock_divider + 6'd1;

  bit_sync sync_clock_tick (.clk(clk_apb), .rst_n(apb_rst_n), .in(clock_divider[5]), .out(clock_tick));

  always_ff @(posedge clk_apb or negedge apb_rst_n)
    if (!apb_rst_n) begin
      clock_tick_last <= 1'b0;
      clock_quiet     <= 6'd63;
    end else begin
      clock_tick_last <= clock_tick;
      clock_quiet     <= clock_tick != clock_tick_last ? '0 : (clock_quiet == 6'd63 ? clock_quiet : clock_quiet + 6'd1);
    end

  assign clock_present = clock_quiet < 6'd32;

  // Registers
  phy_regs regs (
    .clk(clk_apb), .rst_n(apb_rst_n),
    .psel, .penable, .pwrite, .paddr, .pwdata, .prdata, .pready, .pslverr,
    .command_toggle, .command, .abort_toggle, .repair_enable, .prbs31_enable, .wait_timeout, .ack_timeout,
    .ack_retries, .drift_allowance, .hop_margin, .recentre_window, .sort_words, .zcode,
    .done_toggle, .result_ok, .result_reason, .lane_fail, .repair_map(map_status),
    .version(version_status), .sort_done, .attempts, .core_running, .clock_present, .firmware_picks,
    .pick_toggle, .fetch_toggle, .fetch_lane, .fetch_word(fetch_number), .fetch_store, .pick,
    .fetch_done_toggle, .fetch_echo, .fetch_data);

  // Sideband
  sideband link (
    .clk(clk_apb), .rst_n(apb_rst_n), .sb_tx, .sb_rx,
    .send_toggle, .send_message, .done_toggle(send_done_toggle), .done_ok(send_done_ok),
    .ack_timeout, .retries(ack_retries),
    .receive_toggle, .receive_type, .receive_payload);

  // Register the slices' status at the core edge. The training flags and phases are read only
  // once a command has written them, so they carry no reset.
  always_ff @(posedge clk_core or negedge core_rst_n)
    if (!core_rst_n) begin
      found_status  <= '0;
      marker_status <= '0;
      errors_status <= '0;
    end else begin
      found_status  <= found;
      marker_status <= marker;
      errors_status <= errors_seen;
    end

  always_ff @(posedge clk_core) begin
    field_status  <= marker_field;
    failed_status <= train_failed;
    active_status <= train_active;
    hop_status    <= train_hop;
    lost_status   <= train_lost;
    seen_status   <= marker_seen;
    phase_status  <= marker_phase;
  end

  // Sequencer
  train_seq sequencer (
    .clk(clk_core), .rst_n(core_rst_n),
    .command_toggle, .command, .abort_toggle, .repair_enable, .prbs31_enable, .wait_timeout,
    .drift_allowance, .hop_margin, .recentre_window, .sort_words, .clock_present, .firmware_picks,
    .found(found_status), .physical_marker(marker_status), .physical_marker_field(field_status),
    .errors_seen(errors_status), .train_failed(failed_status), .train_active(active_status),
    .train_hop(hop_status), .train_lost(lost_status), .marker_seen(seen_status), .marker_phase(phase_status),
    .store_request, .store_lane(fetch_lane), .store_pick(pick), .store_done,
    .send_toggle, .send_message, .send_done_toggle, .send_done_ok,
    .train_op, .train_argument, .pick_store,
    .rx_rstb, .rx_clk_en, .lb_en, .tx_clock_en, .search, .fifo_reset, .reading(read),
    .check_mode, .check_prbs31, .check_clear, .word_index, .marker_index, .rx_map, .rx_version,
    .local_pattern_en, .local_pattern, .sort_mode, .count_preset, .count_clear, .counting(count_run),
    .count_freeze, .done_toggle, .result_ok, .result_reason, .lane_fail, .sort_done,
    .attempts, .pick_toggle);

  // Fetch of one word of one lane for the registers. The request stays in the register block's
  // registers until it is answered, and the answer crosses back with the request echoed. The
  // selected slice's word is taken through a multiplexer into one register, because only one
  // lane is read at a time.
  bit_sync sync_fetch (.clk(clk_core), .rst_n(core_rst_n), .in(fetch_toggle), .out(fetch_sync));

  always_ff @(posedge clk_core or negedge core_rst_n)
    if (!core_rst_n) begin
      fetch_seen        <= 1'b0;
      fetch_busy        <= 1'b0;
      fetch_count       <= '0;
      fetch_done_toggle <= 1'b0;
      store_request     <= 1'b0;
    end else begin
      if (store_done)
        store_request <= 1'b0;
      if (!fetch_busy && fetch_sync != fetch_seen) begin
        fetch_seen    <= fetch_sync;
        fetch_busy    <= 1'b1;
        fetch_count   <= '0;
        store_request <= fetch_store && fetch_lane <= 5'd16;
      end else if (fetch_busy && !store_request) begin
        // The word number reaches the slice and its word comes back in three cycles, a stored
        // pick in four
        fetch_count <= fetch_count + 3'd1;
        if (fetch_count == 3'd6) begin
          fetch_busy        <= 1'b0;
          fetch_done_toggle <= fetch_seen;
        end
      end
    end

  // Request as served, and the word taken, each written before it is read
  always_ff @(posedge clk_core) begin
    if (!fetch_busy && fetch_sync != fetch_seen) begin
      fetch_echo <= {fetch_store, fetch_number, fetch_lane};
      fetch_word <= fetch_store ? 2'd2 : fetch_number[1:0];
    end
    if (fetch_busy && fetch_count == 3'd5)
      fetch_data <= fetch_echo[4:0] > 5'd16 || (!fetch_echo[8] && fetch_echo[7:5] > 3'd3) ? '0
                                                                                           : readback[fetch_echo[4:0]];
  end

  // Controls that leave the sequencer's own registers unchanged
  assign rx_release    = rx_rstb;
  assign check_version = rx_version;
  assign count_sort    = sort_mode;

  // Repair map for the registers, from a register so that it crosses to clk_apb cleanly
  always_ff @(posedge clk_core or negedge core_rst_n)
    if (!core_rst_n) begin
      map_status     <= 5'(NO_REPAIR);
      version_status <= '0;
    end else begin
      map_status     <= rx_map;
      version_status <= rx_version;
    end

  // Expected word of the lanes, counted two ahead because it reaches them two cycles later, and
  // the logical lane that each slice's checker expects. Repair stays off in sort.
  always_ff @(posedge clk_core or negedge core_rst_n)
    if (!core_rst_n) begin
      check_index  <= '0;
      check_marker <= '0;
      for (int lane = 0; lane < RX_LANES; lane++)
        check_lane[lane] <= 5'(lane);
    end else begin
      {check_marker, check_index} <= {marker_index, word_index} + 8'd2;
      for (int lane = 0; lane < RX_LANES; lane++)
        check_lane[lane] <= lane_carried(5'(lane), sort_mode ? 5'(NO_REPAIR) : rx_map);
    end

  // Transmit control from the far die's messages
  bit_sync sync_receive (.clk(clk_core), .rst_n(core_rst_n), .in(receive_toggle), .out(receive_sync));

  assign tx_commit = tx_pending && tx_word_index == 4'd0 && tx_marker_index == tx_pending_index;

  always_ff @(posedge clk_core or negedge core_rst_n)
    if (!core_rst_n) begin
      receive_seen       <= 1'b0;
      far_pattern        <= PAT_MARK;
      tx_map             <= 5'(NO_REPAIR);
      tx_version_reg     <= '0;
      tx_pending         <= 1'b0;
      tx_word_index      <= '0;
      tx_marker_index    <= '0;
    end else begin
      receive_seen  <= receive_sync;
      tx_word_index <= tx_word_index + 4'd1;
      if (tx_word_index == 4'd15)
        tx_marker_index <= tx_marker_index + 4'd1;

      // The map and version switch with the named marker, which already carries them
      if (tx_commit) begin
        tx_map         <= tx_pending_map;
        tx_version_reg <= tx_pending_version;
        tx_pending     <= 1'b0;
      end

      if (receive_sync != receive_seen) begin
        if (receive_type == MSG_PATTERN) begin
          far_pattern <= receive_payload[1:0];
          if (receive_payload[1:0] == PAT_SWEEP) begin
            tx_map         <= 5'(NO_REPAIR);
            tx_version_reg <= '0;
            tx_pending     <= 1'b0;
          end
        end else if (receive_type == MSG_REPAIR) begin
          tx_pending <= 1'b1;
        end
      end
    end

  // Pending map, read only while tx_pending is set
  always_ff @(posedge clk_core)
    if (receive_sync != receive_seen && receive_type == MSG_REPAIR) begin
      tx_pending_map     <= receive_payload[12:8];
      tx_pending_index   <= receive_payload[7:4];
      tx_pending_version <= receive_payload[3:1];
    end

  // Lane carried by each physical lane. The new map applies to the named marker, which already
  // carries it, and repair stays off in sort.
  assign tx_failed = sort_mode ? 5'(NO_REPAIR) : (tx_commit ? tx_pending_map : tx_map);

  always_ff @(posedge clk_core or negedge core_rst_n)
    if (!core_rst_n) begin
      tx_pattern <= PAT_MARK;
      tx_index   <= '0;
      tx_marker  <= '0;
      tx_version <= '0;
      for (int lane = 0; lane < TX_LANES; lane++)
        tx_lane[lane] <= 5'(lane);
    end else begin
      tx_pattern <= local_pattern_en ? local_pattern : far_pattern;
      tx_index   <= tx_word_index;
      tx_marker  <= tx_marker_index;
      tx_version <= tx_commit ? tx_pending_version : tx_version_reg;
      for (int lane = 0; lane < RX_LANES; lane++)
        tx_lane[lane] <= lane_carried(5'(lane), tx_failed);
    end

  // Receivers off on failed lanes. The clock lane's slice carries lane 17 and sends its 0xAA words
  // while its lane_off is clear.
  assign lane_off = {!tx_clock_en, lane_fail};

endmodule
