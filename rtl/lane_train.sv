// Training state of one lane
module lane_train (
  input  logic        clk,
  input  logic        rst_n,

  // Command from the sequencer, as registered at the slice edge
  input  logic [3:0]  op,
  input  logic [16:0] argument,
  input  logic        pick_store,
  input  logic        lane_off,

  // Lane's own checker and counter
  input  logic        errors_seen,
  input  logic        transitions_seen,
  input  logic        marker,
  input  logic [5:0]  error_count,
  input  logic        sort_locked,

  // Readback word selected by the core
  input  logic [1:0]  fetch_word,
  output logic [31:0] readback,

  // Deskew code, alignment hold and status toward the core
  output logic [6:0]  code,
  output logic        hold_load,
  output logic [3:0]  hold_count,
  output logic        failed /*verilator public_flat_rd*/,
  output logic        active,
  output logic        hop,
  output logic        lost,
  output logic        seen,
  output logic [3:0]  phase
);

  import phy_pkg::*;

  localparam logic [6:0] DEFAULT_UI = 7'd48;

  // Sweep
  logic fine;
  logic [4:0] step;
  logic [31:0] pass_map /*verilator public_flat_rd*/;
  logic run_found /*verilator public_flat_rd*/;
  logic next_found /*verilator public_flat_rd*/;
  logic any_transition /*verilator public_flat_rd*/;
  logic [4:0] pick_start /*verilator public_flat_rd*/;
  logic [4:0] pick_end /*verilator public_flat_rd*/;
  logic [4:0] next_start /*verilator public_flat_rd*/;
  logic in_run, any_fail, extend_left, extend_right;
  logic [4:0] run_start;
  logic [1:0] left_extra, right_extra;

  // Recentre
  logic [6:0] rc_base, rc_best_start;
  logic [7:0] rc_length, rc_best_length;

  // Marker phase
  logic seeing;
  logic [3:0] phase_count;

  logic sweep_pass, recentre_pass;

  assign sweep_pass    = !errors_seen && transitions_seen;
  assign recentre_pass = !errors_seen || lane_off;

  // Hold the lane back until its marker meets the latest lane's, which the core sends as a phase
  assign hold_load  = op == OP_HOLD;
  assign hold_count = lane_off ? 4'd0 : argument[3:0] - phase;

  // Code and marker search, reset because the code drives a port and a search must not start by
  // itself
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      code   <= '0;
      seeing <= 1'b0;
    end else begin
      case (op)
        // Every lane to its next coarse code, or its next fine code beyond its run's ends
        OP_SET:
          if (!argument[5])
            code <= {argument[4:0], 2'b00};
          else if (argument[4:0] < 5'd3)
            code <= {pick_start, 2'b00} - 7'(argument[4:0] + 5'd1);
          else
            code <= {pick_end, 2'b00} + 7'(argument[4:0] - 5'd2);

        // Centre of the run's fine edges
        OP_CENTRE: begin
          logic [6:0] left_edge, right_edge;
          left_edge  = {pick_start, 2'b00} - 7'(left_extra);
          right_edge = {pick_end, 2'b00} + 7'(right_extra);
          code <= lane_off ? 7'd0 : 7'((8'(left_edge) + 8'(right_edge)) >> 1);
        end

        OP_SEE:
          seeing <= argument[0];

        OP_RC_SET: begin
          logic signed [8:0] target;
          target = $signed({2'b00, rc_base}) + 9'($signed(argument[7:0]));
          if (target >= 0 && target <= 127)
            code <= target[6:0];
        end

        // Move on to the next offset of the window
        OP_RC_JUDGE:
          if (!argument[9]) begin
            logic signed [8:0] next_target;
            next_target = $signed({2'b00, rc_base}) + 9'($signed(argument[7:0])) + 9'sd1;
            if (!argument[8] && next_target >= 0 && next_target <= 127)
              code <= next_target[6:0];
          end

        // Go to the cut end of the run, from which it is followed code by code
        OP_RC_EXTEND: begin
          logic [7:0] run_end;
          run_end = 8'(rc_best_start) + rc_best_length - 8'd1;
          code <= argument[7] ? run_end[6:0] : rc_best_start;
        end

        OP_RC_STEP:
          if (active)
            code <= argument[0] ? code + 7'd1 : code - 7'd1;

        // Centre the lane and hop one UI near a range end. A run that reaches a range end is cut,
        // so its centre is unknown and the lane hops too.
        OP_RC_PICK: begin
          logic [6:0] ui, hop_high;
          logic [7:0] centre, run_end;
          ui       = next_found ? {next_start - pick_start, 2'b00} : DEFAULT_UI;
          hop_high = 7'd127 - argument[6:0];
          centre   = 8'(rc_best_start) + ((rc_best_length - 8'd1) >> 1);
          run_end  = 8'(rc_best_start) + rc_best_length - 8'd1;
          if (lane_off)
            code <= rc_base;
          else if (rc_best_length != '0) begin
            if (centre < 8'(argument[6:0]) || rc_best_start == 7'd0)
              code <= centre[6:0] + ui;
            else if (centre > 8'(hop_high) || run_end == 8'd127)
              code <= centre[6:0] - ui;
            else
              code <= centre[6:0];
          end
        end

        default: ;
      endcase
    end

  // Flags that the core reads once a command has written them
  always_ff @(posedge clk) begin
    if (seeing && marker && !seen)
      seen <= 1'b1;

    case (op)
      OP_BEGIN: failed <= 1'b0;

      // A lane that passed every code, never toggled or has no usable run has failed
      OP_PICK:
        if (!argument[0])
          failed <= !any_fail || !any_transition || !run_found;

      OP_SEE:
        if (argument[0])
          seen <= 1'b0;

      // End an extension at a failing code or a range end
      OP_RC_JUDGE:
        if (argument[9] && active && (!recentre_pass || (argument[10] ? code == 7'd127 : code == 7'd0)))
          active <= 1'b0;

      // Follow a run that the window cut, from its lower end, then from its upper end
      OP_RC_EXTEND: begin
        logic [7:0] run_end;
        logic checked;
        run_end = 8'(rc_best_start) + rc_best_length - 8'd1;
        checked = !lane_off && rc_best_length != '0;
        if (!argument[7])
          active <= checked && rc_best_start != 7'd0 && 8'(rc_best_start) + 8'(argument[6:0]) == 8'(rc_base);
        else
          active <= checked && run_end < 8'd127 && run_end == 8'(rc_base) + 8'(argument[6:0]);
      end

      OP_RC_PICK: begin
        logic [7:0] centre, run_end;
        centre  = 8'(rc_best_start) + ((rc_best_length - 8'd1) >> 1);
        run_end = 8'(rc_best_start) + rc_best_length - 8'd1;
        lost <= !lane_off && rc_best_length == '0;
        hop  <= !lane_off && rc_best_length != '0 &&
                (centre < 8'(argument[6:0]) || rc_best_start == 7'd0 ||
                 centre > 8'(7'd127 - argument[6:0]) || run_end == 8'd127);
      end

      default: ;
    endcase

    // A stored pick carries the training code's fail decision
    if (pick_store)
      failed <= argument[16];
  end

  // Working registers of the sweep, the recentre and the marker phase, each written before it is read
  always_ff @(posedge clk) begin
    if (seeing)
      phase_count <= phase_count + 4'd1;
    if (seeing && marker && !seen)
      phase <= phase_count;

    case (op)
      OP_BEGIN: begin
        in_run         <= 1'b0;
        run_found      <= 1'b0;
        next_found     <= 1'b0;
        any_fail       <= 1'b0;
        any_transition <= 1'b0;
      end

      OP_SET: begin
        fine <= argument[5];
        step <= argument[4:0];
      end

      // Track passing runs of the coarse codes, or extend the chosen run's edges
      OP_JUDGE:
        if (!fine) begin
          logic run, ending, cut;
          logic [4:0] first, last;
          logic [7:0] centre;
          // Shift each result in from the top, so that bit k holds step k after the sweep
          pass_map       <= {sweep_pass, pass_map[31:1]};
          any_fail       <= any_fail || !sweep_pass;
          any_transition <= any_transition || transitions_seen;
          run    = in_run || sweep_pass;
          ending = run && (!sweep_pass || step == 5'd31);
          first  = in_run ? run_start : step;
          last   = sweep_pass ? step : step - 5'd1;
          cut    = first == 5'd0 || (sweep_pass && step == 5'd31);
          centre = (8'({first, 2'b00}) + 8'({last, 2'b00})) >> 1;
          if (sweep_pass && !in_run)
            run_start <= step;
          in_run <= sweep_pass && !ending;
          if (ending) begin
            if (!run_found) begin
              if (!cut && centre >= 8'(argument[6:0]) && centre <= 8'(7'd127 - argument[6:0])) begin
                run_found  <= 1'b1;
                pick_start <= first;
                pick_end   <= last;
              end
            end else if (!next_found) begin
              next_found <= 1'b1;
              next_start <= first;
            end
          end
        end else if (step < 5'd3) begin
          if (extend_left && sweep_pass) left_extra <= 2'(step + 5'd1);
          else extend_left <= 1'b0;
        end else begin
          if (extend_right && sweep_pass) right_extra <= 2'(step - 5'd2);
          else extend_right <= 1'b0;
        end

      OP_PICK: begin
        left_extra   <= '0;
        right_extra  <= '0;
        extend_left  <= 1'b1;
        extend_right <= 1'b1;
      end

      OP_SEE:
        phase_count <= '0;

      // Scan a window either side of the kept code
      OP_RC_BEGIN: begin
        rc_base        <= code;
        rc_length      <= '0;
        rc_best_length <= '0;
        rc_best_start  <= code;
      end

      OP_RC_JUDGE:
        if (!argument[9]) begin
          logic signed [8:0] target;
          target = $signed({2'b00, rc_base}) + 9'($signed(argument[7:0]));
          if (target >= 0 && target <= 127 && recentre_pass) begin
            rc_length <= rc_length + 8'd1;
            if (rc_length + 8'd1 > rc_best_length) begin
              rc_best_length <= rc_length + 8'd1;
              rc_best_start  <= target[6:0] - 7'(rc_length);
            end
          end else begin
            rc_length <= '0;
          end
        end else if (active && recentre_pass) begin
          rc_best_length <= rc_best_length + 8'd1;
          if (!argument[10])
            rc_best_start <= code;
        end

      default: ;
    endcase

    // Take the training code's pick
    if (pick_store) begin
      pick_start <= argument[4:0];
      pick_end   <= argument[9:5];
      next_start <= argument[14:10];
      next_found <= argument[15];
    end
  end

  // Readback word
  always_ff @(posedge clk)
    case (fetch_word)
      2'd0: readback <= pass_map;
      2'd1: readback <= {22'd0, !run_found, any_transition, 1'b0, code};
      2'd2: readback <= {failed, 9'd0, next_found, next_start, 3'd0, pick_end, 3'd0, pick_start};
      default: readback <= {23'd0, sort_locked, 2'd0, error_count};
    endcase

endmodule
