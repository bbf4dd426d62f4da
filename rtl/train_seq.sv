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
  input  logic [16:0][16:0] picks,

  // Status of the lane slices, two core cycles after the lane
  input  logic [16:0]       found,
  input  logic [16:0]       physical_marker,
  input  logic [16:0][6:0]  physical_marker_field,
  input  logic [16:0]       errors_seen,
  input  logic [16:0]       transitions_seen,

  // Sideband
  output logic              send_toggle,
  output logic [18:0]       send_message,
  input  logic              send_done_toggle,
  input  logic              send_done_ok,

  // Lane controls
  output logic [16:0][6:0]  dsk_code,
  output logic              rx_rstb,
  output logic              rx_clk_en,
  output logic              lb_en,
  output logic              tx_clock_en,
  output logic              search,
  output logic              fifo_reset,
  output logic              reading,
  output logic              hold_load,
  output logic [16:0][3:0]  hold_count,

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

  // Coarse sweep results for the training code
  output logic              pick_toggle,
  output logic [16:0][31:0] pass_maps,
  output logic [16:0]       transitions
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
  // Largest alignment hold. A FIFO holds at most 4 of its 8 words in steady reading, as its write
  // side counts them, and every word held back adds one.
  localparam int MAX_STALL     = 3;

  // A control reaches the slices two core cycles after it is set, through a register at each end,
  // and their status reaches the sequencer two cycles after the lane, so every wait that depends
  // on an answer from the lanes counts the four cycles of the round trip
  localparam int COMMAND_DELAY = 2;
  localparam int STATUS_DELAY  = 2;
  localparam int ROUND_TRIP    = COMMAND_DELAY + STATUS_DELAY;
  localparam logic [6:0] DEFAULT_UI = 7'd48;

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

  // Sweep state of each physical lane
  logic fine;
  logic [4:0] step;
  logic [16:0] in_run, run_found, next_found, any_fail, any_transition, extend_left, extend_right;
  logic [16:0][4:0] run_start, pick_start, pick_end, next_start;
  logic [16:0][1:0] left_extra, right_extra;
  logic [16:0] step_pass /*verilator public_flat_rd*/;
  logic [16:0] step_transition;

  // Alignment
  logic [16:0][3:0] marker_phase;
  logic [16:0] marker_seen;
  logic [3:0] phase_count;
  logic [4:0] reference;
  logic [3:0] reference_phase, relative, latest;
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

  // Recentre state of each physical lane
  logic signed [7:0] rc_offset;
  logic [16:0][6:0] rc_base, rc_best_start;
  logic [16:0][7:0] rc_length, rc_best_length;
  logic [4:0] slot, slot_code, slot_sweep, slot_next, slot_after, slot_after_code, slot_after_sweep;
  logic [7:0] drift_high, hop_high;
  logic advance;
  logic last_slot;
  logic rc_hop, rc_lost, rc_extending, rc_right;
  logic [16:0] rc_active;
  logic [16:0] physical_error;

  // Locked check and sort
  logic [5:0] lock_count;
  logic [15:0] sort_count;

  // Synchronise the inputs from clk_apb and the lanes
  bit_sync #(.WIDTH(4)) sync_control (
    .clk(clk), .rst_n(rst_n),
    .in({command_toggle, abort_toggle, clock_present, send_done_toggle}),
    .out({command_sync, abort_sync, clock_sync, send_done_sync}));

  assign state_code  = state;
  assign transitions = any_transition;
  assign fresh       = state != state_last;
  assign elapsed     = fresh ? 16'd0 : timer;

  // Receive map, switched once the named marker is seen. The slices take the new lane numbers
  // a few words later, well before the locked check that follows.
  assign commit_lane  = pending_map == 5'd0 ? 5'd1 : 5'd0;
  assign commit_field = physical_marker_field[commit_lane];
  assign commit_hit   = commit_armed && physical_marker[commit_lane] && commit_field == {pending_index, pending_version};
  assign rx_map       = rx_map_reg;
  assign rx_version   = rx_version_reg;
  assign hold_count   = marker_phase;

  // Every slice checks the logical lane that it carries, so its errors are already in physical
  // order. The repaired lane carries no checked lane.
  always_comb
    for (int physical = 0; physical < 17; physical++)
      physical_error[physical] = errors_seen[physical] &&
                                 (rx_map_reg == 5'(NO_REPAIR) || 5'(physical) != rx_map_reg);

  // First lane still in use, whose marker the others are brought to
  always_comb begin
    reference = 5'd0;
    for (int lane = 16; lane >= 0; lane--)
      if (!lane_fail[lane]) reference = 5'(lane);
  end

  assign relative = marker_phase[slot] - (state == S_ALIGN_LATEST ? marker_phase[reference] : reference_phase);
  assign reference_field = physical_marker_field[reference];

  // Serial passes handle one lane a cycle, so their arithmetic is built once
  assign last_slot = slot == 5'd16;

  always_comb begin
    case (state)
      S_STEP_SET:   advance = fine;
      S_RC_EXT_SET: advance = rc_active != '0;
      S_STEP_RESULT, S_FINE_PICK, S_ALIGN_LATEST, S_ALIGN_DELAY, S_RC_SET, S_RC_RESULT,
      S_RC_EXTEND, S_RC_EXT_RESULT, S_RC_PICK:
                    advance = 1'b1;
      default:      advance = 1'b0;
    endcase
    if (fresh)
      advance = 1'b0;
    if (abort_sync != abort_seen)
      slot_next = '0;
    else if (advance)
      slot_next = last_slot ? 5'd0 : slot + 5'd1;
    else
      slot_next = slot;
  end

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) slot <= '0;
    else        slot <= slot_next;

  // Copies of the lane count for the code and sweep registers, because one count fanned out to
  // every lane's registers does not reach them within a core cycle
  assign slot_after = slot_next == 5'd16 ? 5'd0 : slot_next + 5'd1;

  (* keep *)
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      slot_code        <= '0;
      slot_sweep       <= '0;
      slot_after_code  <= 5'd1;
      slot_after_sweep <= 5'd1;
    end else begin
      slot_code        <= slot_next;
      slot_sweep       <= slot_next;
      slot_after_code  <= slot_after;
      slot_after_sweep <= slot_after;
    end

  // Upper bounds of the centre checks, from settings that hold while a command runs
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      drift_high <= '0;
      hop_high   <= '0;
    end else begin
      drift_high <= 8'(7'd127 - drift_allowance);
      hop_high   <= 8'(7'd127 - hop_margin);
    end

  // Registers of the lane handled next, read a cycle ahead, so that each serial pass starts its
  // arithmetic from registers and not from 17-way multiplexers. Every serial state waits out its
  // first cycle, in which these registers take what the state before wrote.
  logic [6:0] ahead_dsk_code, ahead_rc_base, ahead_rc_best_start;
  logic [7:0] ahead_rc_length, ahead_rc_best_length;
  logic [4:0] ahead_pick_start, ahead_pick_end, ahead_next_start, ahead_run_start;
  logic [1:0] ahead_left_extra, ahead_right_extra;
  logic ahead_rc_active, ahead_next_found, ahead_in_run, ahead_run_found, ahead_extend_left, ahead_extend_right;
  logic ahead_step_pass;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      ahead_dsk_code       <= '0;
      ahead_rc_base        <= '0;
      ahead_rc_best_start  <= '0;
      ahead_rc_length      <= '0;
      ahead_rc_best_length <= '0;
      ahead_rc_active      <= 1'b0;
      ahead_pick_start     <= '0;
      ahead_pick_end       <= '0;
      ahead_next_start     <= '0;
      ahead_next_found     <= 1'b0;
      ahead_run_start      <= '0;
      ahead_in_run         <= 1'b0;
      ahead_run_found      <= 1'b0;
      ahead_left_extra     <= '0;
      ahead_right_extra    <= '0;
      ahead_extend_left    <= 1'b0;
      ahead_extend_right   <= 1'b0;
      ahead_step_pass      <= 1'b0;
    end else begin
      ahead_dsk_code <= advance ? dsk_code[slot_after_code] : dsk_code[slot_code];
      ahead_rc_base        <= advance ? rc_base[slot_after_code] : rc_base[slot_code];
      ahead_rc_best_start  <= advance ? rc_best_start[slot_after_code] : rc_best_start[slot_code];
      ahead_rc_length      <= advance ? rc_length[slot_after_code] : rc_length[slot_code];
      ahead_rc_best_length <= advance ? rc_best_length[slot_after_code] : rc_best_length[slot_code];
      ahead_rc_active    <= advance ? rc_active[slot_after_code] : rc_active[slot_code];
      ahead_pick_start   <= advance ? pick_start[slot_after_sweep] : pick_start[slot_sweep];
      ahead_pick_end     <= advance ? pick_end[slot_after_sweep] : pick_end[slot_sweep];
      ahead_next_start   <= advance ? next_start[slot_after_sweep] : next_start[slot_sweep];
      ahead_next_found   <= advance ? next_found[slot_after_sweep] : next_found[slot_sweep];
      ahead_run_start    <= advance ? run_start[slot_after_sweep] : run_start[slot_sweep];
      ahead_in_run       <= advance ? in_run[slot_after_sweep] : in_run[slot_sweep];
      ahead_run_found    <= advance ? run_found[slot_after_sweep] : run_found[slot_sweep];
      ahead_left_extra   <= advance ? left_extra[slot_after_sweep] : left_extra[slot_sweep];
      ahead_right_extra  <= advance ? right_extra[slot_after_sweep] : right_extra[slot_sweep];
      ahead_extend_left  <= advance ? extend_left[slot_after_sweep] : extend_left[slot_sweep];
      ahead_extend_right <= advance ? extend_right[slot_after_sweep] : extend_right[slot_sweep];
      ahead_step_pass    <= advance ? step_pass[slot_after_sweep] : step_pass[slot_sweep];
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
      pass_maps        <= '0;
      fine             <= 1'b0;
      step             <= '0;
      in_run           <= '0;
      run_found        <= '0;
      next_found       <= '0;
      any_fail         <= '0;
      any_transition   <= '0;
      extend_left      <= '0;
      extend_right     <= '0;
      run_start        <= '0;
      pick_start       <= '0;
      pick_end         <= '0;
      next_start       <= '0;
      left_extra       <= '0;
      right_extra      <= '0;
      reference_phase  <= '0;
      latest           <= '0;
      too_far          <= 1'b0;
      marker_phase     <= '0;
      marker_seen      <= '0;
      hold_load        <= 1'b0;
      phase_count      <= '0;
      reading          <= 1'b0;
      rx_map_reg       <= 5'(NO_REPAIR);
      rx_version_reg   <= '0;
      pending_map      <= 5'(NO_REPAIR);
      pending_version  <= '0;
      pending_index    <= '0;
      commit_armed     <= 1'b0;
      rc_offset        <= '0;
      rc_base          <= '0;
      rc_length        <= '0;
      rc_best_start    <= '0;
      rc_best_length   <= '0;
      step_pass        <= '0;
      step_transition  <= '0;
      rc_hop           <= 1'b0;
      rc_extending     <= 1'b0;
      rc_right         <= 1'b0;
      rc_active        <= '0;
      rc_lost          <= 1'b0;
      lock_count       <= '0;
      sort_count       <= '0;
      dsk_code         <= '0;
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
    end else begin
      logic [6:0] code_next;
      logic active_next;
      logic [7:0] best_length_next;
      logic [6:0] best_start_next;
      logic [7:0] length_next;
      logic serial;

      // Start from the registers of the lane handled this cycle
      code_next        = ahead_dsk_code;
      active_next      = ahead_rc_active;
      best_length_next = ahead_rc_best_length;
      best_start_next  = ahead_rc_best_start;
      length_next      = ahead_rc_length;
      serial           = abort_sync == abort_seen && !fresh &&
                         (state == S_STEP_SET && fine || state == S_FINE_PICK || state == S_RC_SET ||
                          state == S_RC_RESULT || state == S_RC_EXTEND || state == S_RC_EXT_SET ||
                          state == S_RC_EXT_RESULT || state == S_RC_PICK);

      state_last     <= state;
      timer          <= elapsed + 16'd1;
      command_seen   <= command_sync;
      abort_seen     <= abort_sync;
      send_done_seen <= send_done_sync;
      check_clear    <= 1'b0;
      hold_load      <= 1'b0;
      count_preset   <= 1'b0;
      count_clear    <= 1'b0;
      phase_count    <= phase_count + 4'd1;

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
            fine           <= 1'b0;
            step           <= '0;
            in_run         <= '0;
            run_found      <= '0;
            next_found     <= '0;
            any_fail       <= '0;
            any_transition <= '0;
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

          // Every lane to its next code, one lane a cycle in the fine steps
          S_STEP_SET: if (!fresh) begin
            if (!fine) begin
              for (int lane = 0; lane < 17; lane++)
                dsk_code[lane] <= {step, 2'b00};
              state <= S_STEP_SETTLE;
            end else begin
              if (step < 5'd3)
                code_next = {ahead_pick_start, 2'b00} - 7'(step + 5'd1);
              else
                code_next = {ahead_pick_end, 2'b00} + 7'(step - 5'd2);
              if (last_slot)
                state <= S_STEP_SETTLE;
            end
          end

          S_STEP_SETTLE: begin
            if (elapsed == 16'(SETTLE_WORDS)) begin
              check_clear <= 1'b1;
              state       <= S_STEP_DWELL;
            end
          end

          // Pass a step with no errors and some transitions
          S_STEP_DWELL: begin
            // The clear reaches the checkers two cycles after it is set, and their flags come back
            // two cycles after the last word, so this reads exactly the dwell's words
            if (elapsed == 16'(DWELL_WORDS + ROUND_TRIP - 1)) begin
              step_pass       <= ~errors_seen & transitions_seen;
              step_transition <= transitions_seen;
              state           <= S_STEP_RESULT;
            end
          end

          // Track passing runs of the coarse codes, or extend the chosen run's edges
          S_STEP_RESULT: if (!fresh) begin
            if (slot == '0 && !fine) begin
              // Shift each result in from the top, so that bit k holds step k after the sweep
              for (int lane = 0; lane < 17; lane++)
                pass_maps[lane] <= {step_pass[lane], 31'd0} | pass_maps[lane] >> 1;
              any_fail       <= any_fail | ~step_pass;
              any_transition <= any_transition | step_transition;
            end

            if (!fine) begin
              logic active, ending, cut;
              logic [4:0] first, last;
              logic [7:0] centre;
              active = ahead_in_run || ahead_step_pass;
              ending = active && (!ahead_step_pass || step == 5'd31);
              first  = ahead_in_run ? ahead_run_start : step;
              last   = ahead_step_pass ? step : step - 5'd1;
              cut    = first == 5'd0 || (ahead_step_pass && step == 5'd31);
              centre = (8'({first, 2'b00}) + 8'({last, 2'b00})) >> 1;
              if (ahead_step_pass && !ahead_in_run) run_start[slot_sweep] <= step;
              in_run[slot_sweep] <= ahead_step_pass && !ending;
              if (ending) begin
                if (!ahead_run_found) begin
                  if (!cut && centre >= 8'(drift_allowance) && centre <= drift_high) begin
                    run_found[slot_sweep]  <= 1'b1;
                    pick_start[slot_sweep] <= first;
                    pick_end[slot_sweep]   <= last;
                  end
                end else if (!ahead_next_found) begin
                  next_found[slot_sweep] <= 1'b1;
                  next_start[slot_sweep] <= first;
                end
              end
            end else if (step < 5'd3) begin
              if (ahead_extend_left && ahead_step_pass) left_extra[slot_sweep] <= 2'(step + 5'd1);
              else extend_left[slot_sweep] <= 1'b0;
            end else begin
              if (ahead_extend_right && ahead_step_pass) right_extra[slot_sweep] <= 2'(step - 5'd2);
              else extend_right[slot_sweep] <= 1'b0;
            end

            if (last_slot) begin
              step <= step + 5'd1;
              if (!fine && step == 5'd31)
                state <= state_t'(use_picks ? S_PICK_WAIT : S_COARSE_PICK);
              else if (fine && step == 5'd5)
                state <= S_FINE_PICK;
              else
                state <= S_STEP_SET;
            end
          end

          // Hold the pass maps for the training code and take its picks on continue
          S_PICK_WAIT: begin
            if (fresh) begin
              pick_toggle <= ~pick_toggle;
            end else if (command_sync != command_seen && command == CMD_CONTINUE) begin
              for (int lane = 0; lane < 17; lane++) begin
                logic [16:0] pick;
                pick = picks[lane];
                pick_start[lane] <= pick[4:0];
                pick_end[lane]   <= pick[9:5];
                next_start[lane] <= pick[14:10];
                next_found[lane] <= pick[15];
                lane_fail[lane]  <= pick[16];
              end
              picked <= 1'b1;
              state  <= S_COARSE_PICK;
            end else if (elapsed >= wait_timeout) begin
              result_reason <= FAIL_NO_PICKS;
              result_ok     <= 1'b0;
              state         <= S_FINISH;
            end
          end

          // A lane that passed every code, never toggled or has no usable eye has failed
          S_COARSE_PICK: begin
            picked <= 1'b0;
            for (int lane = 0; lane < 17; lane++) begin
              if (!picked)
                lane_fail[lane] <= !any_fail[lane] || !any_transition[lane] || !run_found[lane];
              left_extra[lane]   <= '0;
              right_extra[lane]  <= '0;
              extend_left[lane]  <= 1'b1;
              extend_right[lane] <= 1'b1;
            end
            fine  <= 1'b1;
            step  <= '0;
            state <= S_STEP_SET;
          end

          // Centre of the run's fine edges
          S_FINE_PICK: if (!fresh) begin
            begin
              logic [6:0] left_edge, right_edge;
              left_edge  = {ahead_pick_start, 2'b00} - 7'(ahead_left_extra);
              right_edge = {ahead_pick_end, 2'b00} + 7'(ahead_right_extra);
              code_next  = lane_fail[slot] ? 7'd0 : 7'((8'(left_edge) + 8'(right_edge)) >> 1);
            end
            if (last_slot) begin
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
            fifo_reset  <= 1'b0;
            reading     <= 1'b1;
            marker_seen <= '0;
            if (elapsed == 16'(12 + ROUND_TRIP))
              state <= S_ALIGN_SEE;
          end

          // Note the cycle in which each lane shows its marker
          S_ALIGN_SEE: begin
            for (int lane = 0; lane < 17; lane++)
              if (physical_marker[lane] && !marker_seen[lane]) begin
                marker_seen[lane]  <= 1'b1;
                marker_phase[lane] <= phase_count;
              end
            if (elapsed == 16'd20) begin
              lane_fail <= lane_fail | ~marker_seen;
              latest    <= '0;
              too_far   <= 1'b0;
              state     <= S_ALIGN_LATEST;
            end
          end

          // Find the latest marker relative to the reference lane, one lane a cycle
          S_ALIGN_LATEST: if (!fresh) begin
            if (!lane_fail[slot] && $signed(relative) > $signed(latest))
              latest <= relative;
            if (last_slot) begin
              reference_phase <= marker_phase[reference];
              state           <= S_ALIGN_DELAY;
            end
          end

          // Replace each lane's marker phase with the words it must be held back. Every lane
          // goes on reading meanwhile, so their offsets keep until the holds start together.
          S_ALIGN_DELAY: if (!fresh) begin
            logic [3:0] delay;
            delay = latest - relative;
            marker_phase[slot] <= lane_fail[slot] ? 4'd0 : delay;
            if (!lane_fail[slot] && delay > 4'(MAX_STALL))
              too_far <= 1'b1;
            if (last_slot)
              state <= S_ALIGN_STALL;
          end

          S_ALIGN_STALL: begin
            if (fresh) begin
              hold_load <= !too_far;
            end else if (too_far || &lane_fail) begin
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
            if (fresh)
              lock_count <= '0;
            else if (lock_count != '0)
              lock_count <= lock_count + 6'd1;
            else if (elapsed >= 16'(SETTLE_WORDS) && word_index == 4'(15 - COMMAND_DELAY)) begin
              check_clear <= 1'b1;
              lock_count  <= 6'd1;
            end
            if (lock_count == 6'(LOCK_WORDS + ROUND_TRIP - 1))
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
            check_mode <= CHECK_LOCKED;
            rc_offset  <= -$signed({1'b0, recentre_window});
            for (int lane = 0; lane < 17; lane++) begin
              rc_base[lane]        <= dsk_code[lane];
              rc_length[lane]      <= '0;
              rc_best_length[lane] <= '0;
              rc_best_start[lane]  <= dsk_code[lane];
            end
            after_relock <= S_RC_BEGIN;
            after_lock   <= S_FINISH;
            state        <= S_RC_SET;
          end

          S_RC_SET: if (!fresh) begin
            logic signed [8:0] target;
            target = $signed({2'b00, ahead_rc_base}) + 9'(rc_offset);
            if (target >= 0 && target <= 127)
              code_next = target[6:0];
            if (last_slot)
              state <= S_RC_SETTLE;
          end

          S_RC_SETTLE: begin
            if (elapsed == 16'(SETTLE_WORDS)) begin
              check_clear <= 1'b1;
              state       <= S_RC_DWELL;
            end
          end

          S_RC_DWELL: begin
            if (elapsed == 16'(RC_DWELL + ROUND_TRIP - 1)) begin
              step_pass <= ~physical_error;
              state     <= state_t'(rc_extending ? S_RC_EXT_RESULT : S_RC_RESULT);
            end
          end

          // Judge each lane at this offset and move it on to the next one
          S_RC_RESULT: if (!fresh) begin
            logic signed [8:0] target, next_target;
            logic pass;
            target      = $signed({2'b00, ahead_rc_base}) + 9'(rc_offset);
            next_target = target + 9'sd1;
            pass        = target >= 0 && target <= 127 && ahead_step_pass;
            if (pass) begin
              length_next = ahead_rc_length + 8'd1;
              if (ahead_rc_length + 8'd1 > ahead_rc_best_length) begin
                best_length_next = ahead_rc_length + 8'd1;
                best_start_next  = target[6:0] - 7'(ahead_rc_length);
              end
            end else begin
              length_next = '0;
            end
            if (rc_offset != $signed({1'b0, recentre_window}) && next_target >= 0 && next_target <= 127)
              code_next = next_target[6:0];
            if (last_slot) begin
              rc_offset <= rc_offset + 8'sd1;
              rc_right  <= 1'b0;
              state     <= state_t'(rc_offset == $signed({1'b0, recentre_window}) ? S_RC_EXTEND : S_RC_SETTLE);
            end
          end

          // Follow a run that the window cut, code by code, first down, then up. Each lane's probe
          // starts at its run's end, one lane a cycle.
          S_RC_EXTEND: if (!fresh) begin
            logic [6:0] base, best_start;
            logic [7:0] best_length, run_end;
            logic checked;
            base        = ahead_rc_base;
            best_start  = ahead_rc_best_start;
            best_length = ahead_rc_best_length;
            run_end     = 8'(best_start) + best_length - 8'd1;
            checked     = !lane_fail[slot] && !(rx_map_reg != 5'(NO_REPAIR) && slot == rx_map_reg) &&
                          best_length != '0;
            if (!rc_right) begin
              active_next = checked && best_start != 7'd0 && 8'(best_start) + 8'(recentre_window) == 8'(base);
              code_next = best_start;
            end else begin
              active_next = checked && run_end < 8'd127 && run_end == 8'(base) + 8'(recentre_window);
              code_next = run_end[6:0];
            end
            if (last_slot)
              state <= S_RC_EXT_SET;
          end

          S_RC_EXT_SET: if (!fresh) begin
            if (rc_active == '0) begin
              rc_extending <= 1'b0;
              rc_right     <= 1'b1;
              rc_hop       <= 1'b0;
              rc_lost      <= 1'b0;
              state        <= state_t'(rc_right ? S_RC_PICK : S_RC_EXTEND);
            end else begin
              if (ahead_rc_active)
                code_next = rc_right ? ahead_dsk_code + 7'd1 : ahead_dsk_code - 7'd1;
              if (last_slot) begin
                rc_extending <= 1'b1;
                state        <= S_RC_SETTLE;
              end
            end
          end

          S_RC_EXT_RESULT: if (!fresh) begin
            if (ahead_rc_active) begin
              if (!ahead_step_pass) begin
                active_next = 1'b0;
              end else begin
                best_length_next = ahead_rc_best_length + 8'd1;
                if (!rc_right)
                  best_start_next = ahead_dsk_code;
                if (rc_right ? ahead_dsk_code == 7'd127 : ahead_dsk_code == 7'd0)
                  active_next = 1'b0;
              end
            end
            if (last_slot)
              state <= S_RC_EXT_SET;
          end

          // Centre each lane and hop one UI near a range end. One lane a cycle shares the arithmetic.
          S_RC_PICK: if (!fresh) begin
            logic [6:0] base, best_start, ui;
            logic [7:0] best_length, centre, run_end;
            logic checked;
            base        = ahead_rc_base;
            best_start  = ahead_rc_best_start;
            best_length = ahead_rc_best_length;
            ui          = ahead_next_found ? {ahead_next_start - ahead_pick_start, 2'b00} : DEFAULT_UI;
            checked     = !lane_fail[slot] && !(rx_map_reg != 5'(NO_REPAIR) && slot == rx_map_reg);
            centre      = 8'(best_start) + ((best_length - 8'd1) >> 1);
            run_end     = 8'(best_start) + best_length - 8'd1;
            if (!checked) begin
              code_next = base;
            end else if (best_length == '0) begin
              rc_lost <= 1'b1;
            end else begin
              // A run that reaches a range end is cut, so its centre is unknown and the lane hops too
              if (centre < 8'(hop_margin) || best_start == 7'd0) begin
                code_next = centre[6:0] + ui;
                rc_hop    <= 1'b1;
              end else if (centre > hop_high || run_end == 8'd127) begin
                code_next = centre[6:0] - ui;
                rc_hop    <= 1'b1;
              end else begin
                code_next = centre[6:0];
              end
            end
            if (last_slot)
              state <= S_RC_DECIDE;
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
            sort_count    <= '0;
            if (elapsed == 16'd16) begin
              counting <= 1'b1;
              state    <= S_SORT_RUN;
            end
          end

          S_SORT_RUN: begin
            sort_count <= sort_count + 16'd1;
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

      // Write back the lane handled this cycle in the serial passes. The write is decided from the
      // state alone, to keep the lane's arithmetic out of the registers' enables.
      if (serial) begin
        dsk_code[slot_code]       <= code_next;
        rc_active[slot_code]      <= active_next;
        rc_best_length[slot_code] <= best_length_next;
        rc_best_start[slot_code]  <= best_start_next;
        rc_length[slot_code]      <= length_next;
      end
    end

endmodule
