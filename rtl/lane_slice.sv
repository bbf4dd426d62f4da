// One physical lane of the PHY logic
module lane_slice (
  // Lane side
  input  logic        tx_word_clk,
  output logic [7:0]  tx_word,
  output logic        tx_en,
  input  logic        rx_word_clk,
  input  logic [7:0]  rx_word,
  output logic [6:0]  dsk_code,
  output logic        rx_en,

  // Core side, clock and resets
  input  logic        clk_core,
  input  logic        core_rst_n,
  input  logic        tx_rst_n,

  // Core side, controls on clk_core
  input  logic [3:0]  train_op,
  input  logic [16:0] train_argument,
  input  logic        pick_store,
  input  logic [1:0]  fetch_word,
  input  logic        lane_off,
  input  logic [4:0]  tx_lane,
  input  logic [1:0]  tx_pattern,
  input  logic [3:0]  tx_index,
  input  logic [3:0]  tx_marker,
  input  logic [2:0]  tx_version,
  input  logic        rx_release,
  input  logic        search,
  input  logic        fifo_reset,
  input  logic        read,
  input  logic [4:0]  check_lane,
  input  logic [1:0]  check_mode,
  input  logic        check_prbs31,
  input  logic        check_clear,
  input  logic [3:0]  check_index,
  input  logic [3:0]  check_marker,
  input  logic [2:0]  check_version,
  input  logic        count_clear,
  input  logic        count_preset,
  input  logic        count_sort,
  input  logic        count_run,
  input  logic        count_freeze,

  // Core side, status on clk_core
  output logic        found,
  output logic        marker,
  output logic [6:0]  marker_field,
  output logic        errors_seen,
  output logic        train_failed,
  output logic        train_active,
  output logic        train_hop,
  output logic        train_lost,
  output logic        marker_seen,
  output logic [3:0]  marker_phase,
  output logic [31:0] readback
);

  import phy_pkg::*;

  logic rst_n, tx_lane_rst_n, rx_lane_rst_n, write_rst_n, read_rst_n;

  logic [3:0] train_op_in /*verilator public_flat_rd*/;
  logic [16:0] train_argument_in;
  logic pick_store_in;
  logic [1:0] fetch_word_in;
  logic lane_off_in;
  logic [4:0] tx_lane_in;
  logic [1:0] tx_pattern_in;
  logic [3:0] tx_index_in, tx_marker_in;
  logic [2:0] tx_version_in;
  logic rx_release_in, search_in, fifo_reset_in, read_in;
  logic hold_load_in /*verilator public_flat_rd*/;
  logic [3:0] hold_count_in /*verilator public_flat_rd*/;
  logic [4:0] check_lane_in;
  logic [1:0] check_mode_in;
  logic check_prbs31_in, check_clear_in;
  logic [3:0] check_index_in, check_marker_in;
  logic [2:0] check_version_in;
  logic count_clear_in, count_preset_in, count_sort_in, count_run_in, count_freeze_in;

  logic [31:0] core_word;
  logic word_toggle;
  logic [7:0] gearbox_byte;
  logic [3:0] gearbox_position;
  logic gearbox_found;
  logic [3:0] hold /*verilator public_flat_rd*/;
  logic [31:0] word /*verilator public_flat_rd*/;
  logic word_valid /*verilator public_flat_rd*/;
  logic [31:0] error_bits;
  logic error_valid;
  logic transitions_seen /*verilator public_flat_rd*/;
  logic sort_locked /*verilator public_flat_rd*/;
  logic [5:0] error_count /*verilator public_flat_rd*/;

  // Release each clock's registers from a synchroniser of its own
  reset_sync sync_core_reset (.clk(clk_core), .arst_n(core_rst_n), .rst_n(rst_n));
  reset_sync sync_tx_reset (.clk(tx_word_clk), .arst_n(tx_rst_n), .rst_n(tx_lane_rst_n));

  // Register the core's controls at the slice edge
  always_ff @(posedge clk_core or negedge rst_n)
    if (!rst_n) begin
      train_op_in      <= OP_NONE;
      pick_store_in    <= 1'b0;
      lane_off_in      <= 1'b0;
      tx_lane_in       <= '0;
      tx_pattern_in    <= PAT_MARK;
      tx_index_in      <= '0;
      tx_marker_in     <= '0;
      tx_version_in    <= '0;
      rx_release_in    <= 1'b0;
      search_in        <= 1'b0;
      fifo_reset_in    <= 1'b1;
      read_in          <= 1'b0;
      check_lane_in    <= '0;
      check_mode_in    <= '0;
      check_prbs31_in  <= 1'b0;
      check_clear_in   <= 1'b0;
      check_index_in   <= '0;
      check_marker_in  <= '0;
      check_version_in <= '0;
      count_clear_in   <= 1'b0;
      count_preset_in  <= 1'b0;
      count_sort_in    <= 1'b0;
      count_run_in     <= 1'b0;
      count_freeze_in  <= 1'b0;
    end else begin
      train_op_in      <= train_op;
      pick_store_in    <= pick_store;
      lane_off_in      <= lane_off;
      tx_lane_in       <= tx_lane;
      tx_pattern_in    <= tx_pattern;
      tx_index_in      <= tx_index;
      tx_marker_in     <= tx_marker;
      tx_version_in    <= tx_version;
      rx_release_in    <= rx_release;
      search_in        <= search;
      fifo_reset_in    <= fifo_reset;
      read_in          <= read;
      check_lane_in    <= check_lane;
      check_mode_in    <= check_mode;
      check_prbs31_in  <= check_prbs31;
      check_clear_in   <= check_clear;
      check_index_in   <= check_index;
      check_marker_in  <= check_marker;
      check_version_in <= check_version;
      count_clear_in   <= count_clear;
      count_preset_in  <= count_preset;
      count_sort_in    <= count_sort;
      count_run_in     <= count_run;
      count_freeze_in  <= count_freeze;
    end

  // Arguments and readback select, which only ever act with a command or a fetch, need no reset
  always_ff @(posedge clk_core) begin
    train_argument_in <= train_argument;
    fetch_word_in     <= fetch_word;
  end

  // Static lane controls. The slice that carries lane 17 sends the clock lane's words, and its
  // lane_off stops them.
  assign rx_en = !lane_off_in;
  assign tx_en = tx_lane_in != 5'(CLOCK_LANE) || !lane_off_in;

  // Transmit
  always_ff @(posedge clk_core or negedge rst_n)
    if (!rst_n) word_toggle <= 1'b0;
    else        word_toggle <= ~word_toggle;

  prbs_gen generator (
    .clk(clk_core), .rst_n, .lane(tx_lane_in), .pattern(tx_pattern_in), .word_index(tx_index_in),
    .marker_index(tx_marker_in), .version(tx_version_in), .lane_off(lane_off_in), .word(core_word));

  tx_gearbox transmit (
    .tx_word_clk, .rst_n(tx_lane_rst_n), .word(core_word), .word_toggle, .tx_word);

  // Receive
  // Release the FIFO's write side after its read side, so that the reader takes each word as soon
  // as it sees it and no words left from the restart stay in the FIFO
  reset_sync sync_rx_reset (.clk(rx_word_clk), .arst_n(rst_n && rx_release_in), .rst_n(rx_lane_rst_n));
  reset_sync sync_read_reset (.clk(clk_core), .arst_n(rst_n && !fifo_reset_in), .rst_n(read_rst_n));
  reset_sync sync_write_reset (.clk(rx_word_clk), .arst_n(rx_lane_rst_n && read_rst_n), .rst_n(write_rst_n));

  rx_gearbox gearbox (
    .rx_word_clk, .rst_n(rx_lane_rst_n), .rx_word, .search(search_in),
    .found(gearbox_found), .aligned(gearbox_byte), .position(gearbox_position));

  bit_sync sync_found (.clk(clk_core), .rst_n, .in(gearbox_found), .out(found));

  // Read whenever told to, as soon as the FIFO holds a word, except while an alignment hold
  // counts down
  always_ff @(posedge clk_core or negedge rst_n)
    if (!rst_n)            hold <= '0;
    else if (hold_load_in) hold <= hold_count_in;
    else if (hold != '0)   hold <= hold - 4'd1;

  async_fifo #(.ADDR_BITS(3)) fifo (
    .wclk(rx_word_clk), .wrst_n(write_rst_n), .wr_byte(gearbox_byte), .wr_position(gearbox_position),
    .rclk(clk_core), .rrst_n(read_rst_n), .rd_en(read_in && hold == '0),
    .rd_data(word), .rd_valid(word_valid));

  // Check the word against the logical lane that the repair map assigns this lane
  prbs_check check (
    .clk(clk_core), .rst_n, .lane(check_lane_in), .mode(check_mode_in), .use_prbs31(check_prbs31_in),
    .clear(check_clear_in), .word, .valid(word_valid), .word_index(check_index_in),
    .expected_marker(marker_word(check_lane_in, check_version_in, check_marker_in)),
    .error_bits, .error_valid, .errors_seen, .transitions_seen);

  err_count counter (
    .clk(clk_core), .rst_n, .clear(count_clear_in), .preset(count_preset_in), .sort_mode(count_sort_in),
    .counting(count_run_in), .freeze(count_freeze_in), .error_bits, .error_valid,
    .count(error_count), .sort_locked);

  // Marker at the FIFO output, with its index and version
  always_ff @(posedge clk_core or negedge rst_n)
    if (!rst_n) begin
      marker       <= 1'b0;
      marker_field <= '0;
    end else begin
      marker       <= word_valid && is_marker(word);
      marker_field <= word[31:25];
    end

  // Training of this lane's own code
  lane_train train (
    .clk(clk_core), .rst_n, .op(train_op_in), .argument(train_argument_in), .pick_store(pick_store_in),
    .lane_off(lane_off_in), .errors_seen, .transitions_seen, .marker, .error_count, .sort_locked,
    .fetch_word(fetch_word_in), .readback, .code(dsk_code), .hold_load(hold_load_in),
    .hold_count(hold_count_in), .failed(train_failed), .active(train_active), .hop(train_hop),
    .lost(train_lost), .seen(marker_seen), .phase(marker_phase));

endmodule
