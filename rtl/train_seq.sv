// Training sequencer
module train_seq (
  input  logic              clk,
  input  logic              rst_n,

  // Commands and settings from the registers
  input  logic              command_toggle,
  input  logic [2:0]        command,
  input  logic              abort_toggle,
  input  logic              repair_enable,
  input  logic              prbs31_enable,
  input  logic [15:0]       wait_timeout,
  input  logic [6:0]        drift_allowance,
  input  logic [6:0]        hop_margin,
  input  logic [6:0]        recentre_window,
  input  logic [15:0]       sort_words,
  input  logic              clock_present,
  input  logic              firmware_picks,

  // Status of the lane slices, two core cycles after the lane
  input  logic [16:0]       found,
  input  logic [16:0]       physical_marker,
  input  logic [16:0][6:0]  physical_marker_field,
  input  logic [16:0]       errors_seen,
  input  logic [16:0]       train_failed,
  input  logic [16:0]       train_active,
  input  logic [16:0]       train_hop,
  input  logic [16:0]       train_lost,
  input  logic [16:0]       marker_seen,
  input  logic [16:0][3:0]  marker_phase,

  // Pick stores from the registers
  input  logic              store_request,
  input  logic [4:0]        store_lane,
  input  logic [16:0]       store_pick,
  output logic              store_done,

  // Sideband
  output logic              send_toggle,
  output logic [18:0]       send_message,
  input  logic              send_done_toggle,
  input  logic              send_done_ok,

  // Commands to every slice's lane_train
  output logic [3:0]        train_op,
  output logic [16:0]       train_argument,
  output logic [16:0]       pick_store,

  // Lane controls
  output logic              rx_rstb,
  output logic              rx_clk_en,
  output logic              lb_en,
  output logic              tx_clock_en,
  output logic              search,
  output logic              fifo_reset,
  output logic              reading,

  // Checker and counter controls
  output logic [1:0]        check_mode,
  output logic              check_prbs31,
  output logic              check_clear,
  output logic [3:0]        word_index,
  output logic [3:0]        marker_index,
  output logic [4:0]        rx_map,
  output logic [2:0]        rx_version,
  output logic              local_pattern_en,
  output logic [1:0]        local_pattern,
  output logic              sort_mode,
  output logic              count_preset,
  output logic              count_clear,
  output logic              counting,
  output logic              count_freeze,

  // Results
  output logic              done_toggle,
  output logic              result_ok,
  output logic [3:0]        result_reason,
  output logic [16:0]       lane_fail,
  output logic              sort_done,
  output logic [3:0]        attempts,
  output logic              pick_toggle
);

  import phy_pkg::*;

  // Commands
  localparam logic [2:0] CMD_TRAIN    = 3'd1;
  localparam logic [2:0] CMD_IDLE     = 3'd2;
  localparam logic [2:0] CMD_WAKE     = 3'd3;
  localparam logic [2:0] CMD_RECENTRE = 3'd4;
  localparam logic [2:0] CMD_SORT     = 3'd5;
  localparam logic [2:0] CMD_CONTINUE = 3'd6;

  // Failure reasons, after the two of the register watchdog
  localparam logic [3:0] FAIL_NO_CLOCK  = 4'd3;
  localparam logic [3:0] FAIL_SIDEBAND  = 4'd4;
  localparam logic [3:0] FAIL_TOO_MANY  = 4'd5;
  localparam logic [3:0] FAIL_LOCKED    = 4'd6;
  localparam logic [3:0] FAIL_MARKER    = 4'd7;
  localparam logic [3:0] FAIL_COMMIT    = 4'd8;
  localparam logic [3:0] FAIL_RECENTRE  = 4'd9;
  localparam logic [3:0] FAIL_NO_PICKS  = 4'd10;

  localparam logic [1:0] CHECK_SWEEP  = 2'd0;
  localparam logic [1:0] CHECK_LOCKED = 2'd1;
  localparam logic [1:0] CHECK_SORT   = 2'd2;

  localparam int SETTLE_WORDS  = 8;
  localparam int DWELL_WORDS   = 32;
  localparam int RC_DWELL      = 18;
  localparam int LOCK_WORDS    = 34;
  localparam int MAX_ATTEMPTS  = 4;
  localparam int SEE_WORDS     = 21;
  // Largest alignment hold. A FIFO holds at most 4 of its 8 words in steady reading, as its write
  // side counts them, and every word held back adds one.
  localparam int MAX_STALL     = 3;
  // Register stages of the latest-marker search
  localparam int ALIGN_STAGES  = 2;

  // A control reaches the slices two core cycles after it is set, through a register at each end,
  // and their status reaches the sequencer two cycles after the lane, so every wait that depends
  // on an answer from the lanes counts the four cycles of the round trip
  localparam int COMMAND_DELAY = 2;
  localparam int STATUS_DELAY  = 2;
  localparam int ROUND_TRIP    = COMMAND_DELAY + STATUS_DELAY;

  // A code command acts in lane_train a cycle after it reaches the slice, one cycle after a
  // control such as the checker's clear, so each settle counts that cycle as well
  localparam int CODE_SETTLE   = SETTLE_WORDS + 1;

  // The jump to the far end of a run may come from a failing code whose words were a bit off, and
  // the locked checker finds its place again only at the next marker, so the first step after a
  // jump settles for a marker period more
  localparam int MARKER_WORDS  = 16;
  localparam int JUMP_SETTLE   = CODE_SETTLE + MARKER_WORDS;

  // A judge reads the checker's flags inside the slice, where they are one cycle younger than at
  // the core, so it leaves ROUND_TRIP - 1 cycles before the core would read them to judge exactly
  // the dwell's words
  localparam int JUDGE_AT      = DWELL_WORDS;
  localparam int RC_JUDGE_AT   = RC_DWELL;

  typedef enum logic [5:0] {
    S_IDLE, S_START, S_CLOCK, S_RX_RELEASE, S_COLD_BEGIN, S_SEND,
    S_SWEEP_FIFO, S_STEP_SET, S_STEP_SETTLE, S_STEP_DWELL, S_STEP_RESULT, S_COARSE_PICK, S_FINE_PICK,
    S_MARK_PATTERN, S_SEARCH, S_FIFO_RESET, S_FIFO_WAIT, S_ALIGN_SEE, S_ALIGN_STALL, S_ALIGN_VERIFY,
    S_REPAIR_DECIDE, S_COMMIT_WAIT, S_LOCK, S_LOCK_RESULT,
    S_RC_BEGIN, S_RC_SET, S_RC_SETTLE, S_RC_DWELL, S_RC_RESULT, S_RC_PICK,
    S_SORT_START, S_SORT_RUN, S_SORT_DONE, S_FINISH, S_PRBS31, S_RC_DECIDE,
    S_RC_EXTEND, S_RC_EXT_SET, S_RC_EXT_RESULT, S_PICK_WAIT, S_ALIGN_LATEST, S_ALIGN_DELAY
  } state_t;

  state_t state, state_last, after_send, after_relock, after_lock;
  logic [5:0] state_code /*verilator public_flat_rd*/;
  logic [15:0] timer, elapsed;
  logic fresh;

  logic [2:0] mode;
  logic command_sync, command_seen, abort_sync, abort_seen;
  logic clock_sync, send_done_sync, send_done_seen;
  logic recentred;
  logic [1:0] hops;
  logic use_picks, picked;

  // Sweep step
  logic fine;
  logic [4:0] step;

  // Alignment
  logic [4:0] reference;
  logic [3:0] latest, target, reference_phase;
  logic [16:0][3:0] relative;
  logic [16:0] in_use;
  logic [7:1] later;
  logic too_far;

  // Repair commit
  logic [4:0] rx_map_reg /*verilator public_flat_rd*/;
  logic [4:0] pending_map;
  logic [2:0] rx_version_reg, pending_version;
  logic [3:0] pending_index;
  logic commit_armed, commit_hit;
  logic [4:0] commit_lane;
  logic [6:0] commit_field;
  logic [6:0] reference_field;

  // Recentre
  logic signed [7:0] rc_offset;
  logic rc_hop, rc_lost, rc_extending, rc_right, rc_jump;

  // Locked check and sort
  logic [5:0] lock_count;
  logic [15:0] sort_count;

  // Synchronise the inputs from clk_apb and the lanes
  bit_sync #(.WIDTH(4)) sync_control (
    .clk(clk), .rst_n(rst_n),
    .in({command_toggle, abort_toggle, clock_present, send_done_toggle}),
    .out({command_sync, abort_sync, clock_sync, send_done_sync}));

  assign state_code  = state;
  assign fresh       = state != state_last;
  assign elapsed     = fresh ? 16'd0 : timer;

  // Receive map, switched once the named marker is seen. The slices take the new lane numbers
  // a few words later, well before the locked check that follows.
  assign commit_lane  = pending_map == 5'd0 ? 5'd1 : 5'd0;
  assign commit_field = physical_marker_field[commit_lane];
  assign commit_hit   = commit_armed && physical_marker[commit_lane] && commit_field == {pending_index, pending_version};
  assign rx_map       = rx_map_reg;
  assign rx_version   = rx_version_reg;

  // First lane still in use, whose marker the others are brought to
  always_comb begin
    reference = 5'd0;
    for (int lane = 16; lane >= 0; lane--)
      if (!lane_fail[lane]) reference = 5'(lane);
  end

  assign reference_field = physical_marker_field[reference];

  // Latest marker relative to the reference lane, all lanes at once, in three register stages
  // that S_ALIGN_LATEST waits out, because the whole search did not fit one core cycle at the slow
  // corner. Each lane's phase difference is decoded, and the highest later one found is taken, or
  // 0 when no lane is later.
  always_ff @(posedge clk) begin
    reference_phase <= marker_phase[reference];
    for (int lane = 0; lane < 17; lane++)
      relative[lane] <= marker_phase[lane] - marker_phase[reference];
    in_use <= ~lane_fail;
  end

  always_comb begin
    later = '0;
    for (int lane = 0; lane < 17; lane++)
      for (int value = 1; value < 8; value++)
        if (in_use[lane] && relative[lane] == 4'(value))
          later[value] = 1'b1;
  end

  always_ff @(posedge clk) begin
    logic [3:0] highest;
    highest = '0;
    for (int value = 1; value < 8; value++)
      if (later[value]) highest = 4'(value);
    latest <= highest;
  end

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      state            <= S_IDLE;
      state_last       <= S_IDLE;
      after_send       <= S_IDLE;
      after_relock     <= S_IDLE;
      after_lock       <= S_IDLE;
      timer            <= '0;
      mode             <= '0;
      command_seen     <= 1'b0;
      abort_seen       <= 1'b0;
      send_done_seen   <= 1'b0;
      send_toggle      <= 1'b0;
      send_message     <= '0;
      recentred        <= 1'b0;
      hops             <= '0;
      use_picks        <= 1'b0;
      picked           <= 1'b0;
      pick_toggle      <= 1'b0;
      reading          <= 1'b0;
      rx_map_reg       <= 5'(NO_REPAIR);
      rx_version_reg   <= '0;
      pending_map      <= 5'(NO_REPAIR);
      pending_version  <= '0;
      pending_index    <= '0;
      commit_armed     <= 1'b0;
      rc_extending     <= 1'b0;
      rc_right         <= 1'b0;
      rc_jump          <= 1'b0;
      rx_rstb          <= 1'b0;
      rx_clk_en        <= 1'b0;
      lb_en            <= 1'b0;
      tx_clock_en      <= 1'b1;
      search           <= 1'b0;
      fifo_reset       <= 1'b1;
      check_mode       <= CHECK_SWEEP;
      check_prbs31     <= 1'b0;
      check_clear      <= 1'b0;
      word_index       <= '0;
      marker_index     <= '0;
      local_pattern_en <= 1'b0;
      local_pattern    <= PAT_MARK;
      sort_mode        <= 1'b0;
      count_preset     <= 1'b0;
      count_clear      <= 1'b0;
      counting         <= 1'b0;
      count_freeze     <= 1'b0;
      done_toggle      <= 1'b0;
      result_ok        <= 1'b0;
      result_reason    <= '0;
      lane_fail        <= '0;
      sort_done        <= 1'b0;
      attempts         <= '0;
      train_op         <= OP_NONE;
      train_argument   <= '0;
      pick_store       <= '0;
      store_done       <= 1'b0;
    end else begin
      logic [3:0] op_next;
      logic [16:0] argument_next;

      op_next       = OP_NONE;
      argument_next = '0;

      state_last     <= state;
      timer          <= elapsed + 16'd1;
      command_seen   <= command_sync;
      abort_seen     <= abort_sync;
      send_done_seen <= send_done_sync;
      check_clear    <= 1'b0;
      count_preset   <= 1'b0;
      count_clear    <= 1'b0;

      // Track the marker period once aligned
      word_index <= word_index + 4'd1;
      if (word_index == 4'd15)
        marker_index <= marker_index + 4'd1;

      // Switch the receive map at the named marker
      if (commit_hit) begin
        rx_map_reg     <= pending_map;
        rx_version_reg <= pending_version;
        commit_armed   <= 1'b0;
      end

      if (abort_sync != abort_seen) begin
        state <= S_IDLE;
      end else begin
        case (state)
          S_IDLE: begin
            if (command_sync != command_seen && command != CMD_CONTINUE) begin
              mode      <= command;
              use_picks <= firmware_picks;
              attempts  <= '0;
              recentred <= 1'b0;
              hops      <= '0;
              sort_done <= 1'b0;
              state     <= S_START;
            end
          end

          // Set up the lanes for the command
          S_START: begin
            case (mode)
              CMD_TRAIN: begin
                rx_clk_en        <= 1'b1;
                tx_clock_en      <= 1'b1;
                lb_en            <= 1'b0;
                local_pattern_en <= 1'b0;
                sort_mode        <= 1'b0;
                count_freeze     <= 1'b0;
                counting         <= 1'b0;
                count_clear      <= 1'b1;
                state            <= S_CLOCK;
              end
              CMD_SORT: begin
                rx_clk_en        <= 1'b1;
                tx_clock_en      <= 1'b1;
                lb_en            <= 1'b1;
                local_pattern_en <= 1'b1;
                local_pattern    <= PAT_SWEEP;
                sort_mode        <= 1'b1;
                check_prbs31     <= 1'b0;
                count_freeze     <= 1'b0;
                counting         <= 1'b0;
                count_preset     <= 1'b1;
                state            <= S_CLOCK;
              end
              CMD_WAKE: begin
                rx_clk_en   <= 1'b1;
                tx_clock_en <= 1'b1;
                counting    <= 1'b0;
                state       <= S_CLOCK;
              end
              CMD_RECENTRE: begin
                counting <= 1'b0;
                state    <= S_RC_BEGIN;
              end
              CMD_IDLE: begin
                // Park the clock receiver, dividers and clock lane
                rx_clk_en   <= 1'b0;
                rx_rstb     <= 1'b0;
                tx_clock_en <= 1'b0;
                reading     <= 1'b0;
                fifo_reset  <= 1'b1;
                counting    <= 1'b0;
                result_ok   <= 1'b1;
                state       <= S_FINISH;
              end
              default: begin
                result_ok <= 1'b0;
                state     <= S_FINISH;
              end
            endcase
          end

          // Wait for the forwarded clock, then release the dividers
          S_CLOCK: begin
            if (clock_sync) begin
              state <= S_RX_RELEASE;
            end else if (elapsed >= wait_timeout) begin
              result_ok     <= 1'b0;
              result_reason <= FAIL_NO_CLOCK;
              state         <= S_FINISH;
            end
          end

          S_RX_RELEASE: begin
            rx_rstb <= 1'b1;
            if (elapsed == 16'd16)
              state <= state_t'(mode == CMD_WAKE ? S_SEARCH : S_COLD_BEGIN);
            after_relock <= S_LOCK;
            after_lock   <= S_FINISH;
          end

          // Start or restart cold training
          S_COLD_BEGIN: begin
            attempts       <= attempts + 4'd1;
            lane_fail      <= '0;
            rx_map_reg     <= 5'(NO_REPAIR);
            rx_version_reg <= '0;
            commit_armed   <= 1'b0;
            check_mode     <= CHECK_SWEEP;
            check_prbs31   <= 1'b0;
            op_next        = OP_BEGIN;
            if (attempts == 4'(MAX_ATTEMPTS)) begin
              result_ok <= 1'b0;
              state     <= S_FINISH;
            end else if (mode == CMD_SORT) begin
              local_pattern <= PAT_SWEEP;
              state         <= S_SWEEP_FIFO;
            end else begin
              send_message <= {MSG_PATTERN, 3'd0, 11'd0, PAT_SWEEP};
              send_toggle  <= ~send_toggle;
              after_send   <= S_SWEEP_FIFO;
              state        <= S_SEND;
            end
          end

          // Wait for the far die's acknowledgement
          S_SEND: begin
            if (send_done_sync != send_done_seen) begin
              if (send_done_ok) begin
                state <= after_send;
              end else begin
                result_ok     <= 1'b0;
                result_reason <= FAIL_SIDEBAND;
                state         <= S_FINISH;
              end
            end else if (elapsed >= {wait_timeout[12:0], 3'b000}) begin
              // The sideband retries on its own, so this wait allows it eight time-outs
              result_ok     <= 1'b0;
              result_reason <= FAIL_SIDEBAND;
              state         <= S_FINISH;
            end
          end

          // Restart the FIFOs for the sweep
          S_SWEEP_FIFO: begin
            fifo_reset <= elapsed < 16'd8;
            reading    <= elapsed >= 16'd8;
            if (elapsed == 16'(24 + ROUND_TRIP))
              state <= S_STEP_SET;
          end

          // Every lane to its next code
          S_STEP_SET: begin
            op_next       = OP_SET;
            argument_next = 17'({fine, step});
            state         <= S_STEP_SETTLE;
          end

          S_STEP_SETTLE: begin
            if (elapsed == 16'(CODE_SETTLE)) begin
              check_clear <= 1'b1;
              state       <= S_STEP_DWELL;
            end
          end

          // Pass a step with no errors and some transitions. Each slice judges its own lane and
          // tracks its own runs or edges.
          S_STEP_DWELL: begin
            if (elapsed == 16'(JUDGE_AT)) begin
              op_next       = OP_JUDGE;
              argument_next = 17'(drift_allowance);
              state         <= S_STEP_RESULT;
            end
          end

          S_STEP_RESULT: begin
            if (!fine && step == 5'd31)
              state <= state_t'(use_picks ? S_PICK_WAIT : S_COARSE_PICK);
            else if (fine && step == 5'd5)
              state <= S_FINE_PICK;
            else
              state <= S_STEP_SET;
          end

          // Hold the pass maps for the training code, which stores its picks into the slices, and
          // go on at its continue
          S_PICK_WAIT: begin
            if (fresh) begin
              pick_toggle <= ~pick_toggle;
            end else if (command_sync != command_seen && command == CMD_CONTINUE) begin
              picked <= 1'b1;
              state  <= S_COARSE_PICK;
            end else if (elapsed >= wait_timeout) begin
              result_reason <= FAIL_NO_PICKS;
              result_ok     <= 1'b0;
              state         <= S_FINISH;
            end
          end

          // Each slice picks its run or keeps the stored one, and the core takes its fail bit
          S_COARSE_PICK: begin
            if (fresh) begin
              op_next       = OP_PICK;
              argument_next = 17'(picked);
            end else if (elapsed == 16'(ROUND_TRIP)) begin
              picked    <= 1'b0;
              lane_fail <= train_failed;
              state     <= S_STEP_SET;
            end
          end

          // Centre of the run's fine edges
          S_FINE_PICK: begin
            op_next = OP_CENTRE;
            if (mode == CMD_SORT) begin
              local_pattern <= PAT_MARK;
              after_relock  <= S_LOCK;
              after_lock    <= S_SORT_START;
              state         <= S_MARK_PATTERN;
            end else begin
              send_message <= {MSG_PATTERN, 3'd0, 11'd0, PAT_MARK};
              send_toggle  <= ~send_toggle;
              after_send   <= S_MARK_PATTERN;
              after_relock <= S_REPAIR_DECIDE;
              after_lock   <= S_FINISH;
              state        <= S_SEND;
            end
          end

          // Let the marked pattern reach the receivers
          S_MARK_PATTERN: begin
            if (elapsed == 16'd24)
              state <= S_SEARCH;
          end

          // Find bit and word slip on the marker
          S_SEARCH: begin
            search <= 1'b1;
            if (&(found | lane_fail) && elapsed > 16'(4 + ROUND_TRIP)) begin
              search <= 1'b0;
              state  <= S_FIFO_RESET;
            end else if (elapsed >= wait_timeout) begin
              // Only training may give a lane up, since the repair map must stay as both dies have it
              search <= 1'b0;
              if (mode == CMD_TRAIN || mode == CMD_SORT) begin
                lane_fail <= lane_fail | ~found;
                state     <= S_FIFO_RESET;
              end else begin
                result_reason <= FAIL_MARKER;
                result_ok     <= 1'b0;
                state         <= S_FINISH;
              end
            end
          end

          S_FIFO_RESET: begin
            fifo_reset <= 1'b1;
            reading    <= 1'b0;
            if (elapsed == 16'd8)
              state <= S_FIFO_WAIT;
          end

          S_FIFO_WAIT: begin
            fifo_reset <= 1'b0;
            reading    <= 1'b1;
            if (elapsed == 16'(12 + ROUND_TRIP))
              state <= S_ALIGN_SEE;
          end

          // Each slice notes the cycle in which its marker shows
          S_ALIGN_SEE: begin
            if (fresh) begin
              op_next       = OP_SEE;
              argument_next = 17'd1;
            end else if (elapsed == 16'(SEE_WORDS)) begin
              op_next = OP_SEE;
            end else if (elapsed == 16'(SEE_WORDS + ROUND_TRIP)) begin
              lane_fail <= lane_fail | ~marker_seen;
              state     <= S_ALIGN_LATEST;
            end
          end

          // Phase that every lane must be held back to, taken in the working registers below
          S_ALIGN_LATEST:
            if (elapsed == 16'(ALIGN_STAGES))
              state <= S_ALIGN_DELAY;

          // Every slice sets its own hold from its phase. Every lane goes on reading meanwhile,
          // so their offsets keep until the holds start together.
          S_ALIGN_DELAY: begin
            if (!too_far) begin
              op_next       = OP_HOLD;
              argument_next = 17'(target);
            end
            state <= S_ALIGN_STALL;
          end

          S_ALIGN_STALL: begin
            if (too_far || &lane_fail) begin
              result_reason <= FAIL_MARKER;
              state         <= state_t'(mode == CMD_TRAIN ? S_COLD_BEGIN : S_FINISH);
              result_ok     <= 1'b0;
            end else if (elapsed == 16'(MAX_STALL + 4 + ROUND_TRIP)) begin
              state <= S_ALIGN_VERIFY;
            end
          end

          // Every lane must show its marker in the reference lane's cycle
          S_ALIGN_VERIFY: begin
            if (physical_marker[reference]) begin
              logic aligned;
              aligned = 1'b1;
              for (int lane = 0; lane < 17; lane++)
                if (!lane_fail[lane] && !physical_marker[lane])
                  aligned = 1'b0;
              // The marker left the lanes two cycles ago, so the lanes now present word 2
              if (aligned) begin
                word_index   <= 4'(STATUS_DELAY + 1);
                marker_index <= reference_field[6:3];
                state        <= after_relock;
              end else begin
                result_reason <= FAIL_MARKER;
                result_ok     <= 1'b0;
                state         <= state_t'(mode == CMD_TRAIN ? S_COLD_BEGIN : S_FINISH);
              end
            end else if (elapsed >= 16'd40) begin
              result_reason <= FAIL_MARKER;
              result_ok     <= 1'b0;
              state         <= state_t'(mode == CMD_TRAIN ? S_COLD_BEGIN : S_FINISH);
            end
          end

          // Repair at most one data lane onto the spare
          S_REPAIR_DECIDE: begin
            logic [4:0] failed_count, failed_lane;
            failed_count = '0;
            failed_lane  = 5'(NO_REPAIR);
            for (int lane = 15; lane >= 0; lane--)
              if (lane_fail[lane]) begin
                failed_count = failed_count + 5'd1;
                failed_lane  = 5'(lane);
              end
            if (failed_count == '0) begin
              state <= S_LOCK;
            end else if (failed_count == 5'd1 && repair_enable && !lane_fail[SPARE_LANE]) begin
              pending_map     <= failed_lane;
              pending_version <= 3'd1;
              pending_index   <= marker_index + 4'd3;
              send_message    <= {MSG_REPAIR, 3'd0, failed_lane, marker_index + 4'd3, 3'd1, 1'b0};
              send_toggle     <= ~send_toggle;
              after_send      <= S_COMMIT_WAIT;
              state           <= S_SEND;
            end else begin
              result_ok     <= 1'b0;
              result_reason <= FAIL_TOO_MANY;
              state         <= S_FINISH;
            end
          end

          // Switch at the named marker once it carries the new version
          S_COMMIT_WAIT: begin
            if (fresh)
              commit_armed <= 1'b1;
            if (commit_hit) begin
              state <= S_LOCK;
            end else if (elapsed >= wait_timeout) begin
              commit_armed  <= 1'b0;
              result_reason <= FAIL_COMMIT;
              result_ok     <= 1'b0;
              state         <= S_COLD_BEGIN;
            end
          end

          // Locked check of every logical lane's whole word. Skip the words still in flight from a
          // code change, then clear the checkers so that the first word they judge is a marker,
          // where they load their seeds.
          S_LOCK: begin
            check_mode <= sort_mode ? CHECK_SORT : CHECK_LOCKED;
            if (!fresh && lock_count == '0 && elapsed >= 16'(SETTLE_WORDS) && word_index == 4'(15 - COMMAND_DELAY))
              check_clear <= 1'b1;
            if (!fresh && lock_count == 6'(LOCK_WORDS + ROUND_TRIP - 1))
              state <= S_LOCK_RESULT;
          end

          S_LOCK_RESULT: begin
            logic clean;
            clean = 1'b1;
            for (int lane = 0; lane < 17; lane++) begin
              logic used;
              if (sort_mode)
                used = lane != SPARE_LANE && !lane_fail[lane];
              else if (rx_map_reg != 5'(NO_REPAIR))
                used = 5'(lane) != rx_map_reg;
              else
                used = lane != SPARE_LANE || !lane_fail[SPARE_LANE];
              if (errors_seen[lane] && used)
                clean = 1'b0;
            end
            if (sort_mode) begin
              check_mode <= CHECK_SORT;
              state      <= after_lock;
            end else if (clean && prbs31_enable && !check_prbs31) begin
              // Ask the far die for PRBS31 and check again
              send_message <= {MSG_PATTERN, 3'd0, 11'd0, PAT_PRBS31};
              send_toggle  <= ~send_toggle;
              after_send   <= S_PRBS31;
              state        <= S_SEND;
            end else if (clean) begin
              result_ok     <= 1'b1;
              result_reason <= '0;
              counting      <= 1'b1;
              state         <= after_lock;
            end else if (mode == CMD_TRAIN) begin
              result_reason <= FAIL_LOCKED;
              result_ok     <= 1'b0;
              state         <= S_COLD_BEGIN;
            end else if (mode == CMD_WAKE && !recentred) begin
              recentred <= 1'b1;
              state     <= S_RC_BEGIN;
            end else begin
              result_reason <= FAIL_LOCKED;
              result_ok     <= 1'b0;
              state         <= S_FINISH;
            end
          end

          // Scan a window either side of each kept code on the locked check
          S_RC_BEGIN: begin
            op_next      = OP_RC_BEGIN;
            check_mode   <= CHECK_LOCKED;
            after_relock <= S_RC_BEGIN;
            after_lock   <= S_FINISH;
            state        <= S_RC_SET;
          end

          S_RC_SET: begin
            op_next       = OP_RC_SET;
            argument_next = 17'(unsigned'(rc_offset));
            state         <= S_RC_SETTLE;
          end

          S_RC_SETTLE: begin
            if (elapsed == 16'(rc_jump ? JUMP_SETTLE : CODE_SETTLE)) begin
              check_clear <= 1'b1;
              rc_jump     <= 1'b0;
              state       <= S_RC_DWELL;
            end
          end

          // Judge each lane at this offset and move it on to the next one, or judge the extension
          S_RC_DWELL: begin
            if (elapsed == 16'(RC_JUDGE_AT)) begin
              op_next       = OP_RC_JUDGE;
              argument_next = {6'd0, rc_right, rc_extending, rc_offset == $signed({1'b0, recentre_window}),
                               unsigned'(rc_offset)};
              if (rc_extending) begin
                state <= S_RC_EXT_SET;
              end else begin
                rc_right  <= 1'b0;
                state     <= state_t'(rc_offset == $signed({1'b0, recentre_window}) ? S_RC_EXTEND : S_RC_SETTLE);
              end
            end
          end

          // Follow a run that the window cut, code by code, first down, then up
          S_RC_EXTEND: begin
            op_next       = OP_RC_EXTEND;
            argument_next = 17'({rc_right, recentre_window});
            rc_jump       <= 1'b1;
            state         <= S_RC_EXT_SET;
          end

          S_RC_EXT_SET: begin
            if (elapsed == 16'(ROUND_TRIP)) begin
              if (train_active == '0) begin
                rc_extending <= 1'b0;
                rc_right     <= 1'b1;
                rc_jump      <= 1'b0;
                state        <= state_t'(rc_right ? S_RC_PICK : S_RC_EXTEND);
              end else begin
                op_next       = OP_RC_STEP;
                argument_next = 17'(rc_right);
                rc_extending  <= 1'b1;
                state         <= S_RC_SETTLE;
              end
            end
          end

          // Centre each lane and hop one UI near a range end
          S_RC_PICK: begin
            if (fresh) begin
              op_next       = OP_RC_PICK;
              argument_next = 17'(hop_margin);
            end else if (elapsed == 16'(ROUND_TRIP)) begin
              state <= S_RC_DECIDE;
            end
          end

          S_RC_DECIDE: begin
            if (rc_lost) begin
              result_reason <= FAIL_RECENTRE;
              result_ok     <= 1'b0;
              state         <= S_FINISH;
            end else if (rc_hop && hops != 2'd3) begin
              hops  <= hops + 2'd1;
              state <= S_MARK_PATTERN;
            end else begin
              after_lock <= S_FINISH;
              state      <= S_LOCK;
            end
          end

          // Count against the sort word, then freeze before anything changes
          S_SORT_START: begin
            local_pattern <= PAT_SORT;
            check_mode    <= CHECK_SORT;
            if (elapsed == 16'd16) begin
              counting <= 1'b1;
              state    <= S_SORT_RUN;
            end
          end

          S_SORT_RUN: begin
            if (sort_count == sort_words)
              state <= S_SORT_DONE;
          end

          S_SORT_DONE: begin
            count_freeze <= 1'b1;
            sort_done    <= 1'b1;
            if (elapsed == 16'(ROUND_TRIP)) begin
              counting    <= 1'b0;
              lb_en       <= 1'b0;
              rx_clk_en   <= 1'b0;
              rx_rstb     <= 1'b0;
              reading     <= 1'b0;
              result_ok   <= 1'b1;
              state       <= S_FINISH;
            end
          end

          S_PRBS31: begin
            check_prbs31 <= 1'b1;
            if (elapsed == 16'd24)
              state <= S_LOCK;
          end

          S_FINISH: begin
            done_toggle <= ~done_toggle;
            state       <= S_IDLE;
          end

          default: state <= S_IDLE;
        endcase
      end

      // Send the command, or a pick store in a cycle that has none
      store_done <= 1'b0;
      pick_store <= '0;
      if (op_next == OP_NONE && store_request && !store_done) begin
        argument_next = store_pick;
        store_done    <= 1'b1;
        for (int lane = 0; lane < 17; lane++)
          pick_store[lane] <= store_lane == 5'(lane);
      end
      train_op       <= op_next;
      train_argument <= argument_next;
    end

  // Working registers of the sweep, alignment, recentre, locked check and sort, each written in
  // the state that starts its use, so they need no reset
  always_ff @(posedge clk) begin
    if (abort_sync == abort_seen)
      case (state)
        S_COLD_BEGIN: begin
          fine <= 1'b0;
          step <= '0;
        end

        S_STEP_RESULT:
          step <= step + 5'd1;

        S_COARSE_PICK:
          if (!fresh && elapsed == 16'(ROUND_TRIP)) begin
            fine <= 1'b1;
            step <= '0;
          end

        S_ALIGN_LATEST: begin
          logic far;
          far = 1'b0;
          for (int lane = 0; lane < 17; lane++)
            if (in_use[lane] && latest - relative[lane] > 4'(MAX_STALL))
              far = 1'b1;
          target  <= reference_phase + latest;
          too_far <= far;
        end

        S_LOCK:
          if (fresh)
            lock_count <= '0;
          else if (lock_count != '0)
            lock_count <= lock_count + 6'd1;
          else if (elapsed >= 16'(SETTLE_WORDS) && word_index == 4'(15 - COMMAND_DELAY))
            lock_count <= 6'd1;

        S_RC_BEGIN:
          rc_offset <= -$signed({1'b0, recentre_window});

        S_RC_DWELL:
          if (elapsed == 16'(RC_JUDGE_AT) && !rc_extending)
            rc_offset <= rc_offset + 8'sd1;

        S_RC_PICK:
          if (!fresh && elapsed == 16'(ROUND_TRIP)) begin
            rc_hop  <= train_hop != '0;
            rc_lost <= train_lost != '0;
          end

        S_SORT_START:
          sort_count <= '0;

        S_SORT_RUN:
          sort_count <= sort_count + 16'd1;

        default: ;
      endcase
  end

endmodule
