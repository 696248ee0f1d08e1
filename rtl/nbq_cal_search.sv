// Successive-approximation search of the trim code from the comparator's decisions on node B.
module nbq_cal_search #(
  parameter int SETTLE_PERIODS = 8,
  parameter int FIRST_SETTLE_PERIODS = 10,
  parameter int SECOND_SETTLE_PERIODS = 14
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       clear,
  input  logic       stop_held,
  input  logic       launch,
  input  logic       cmp,
  output logic       busy,
  output logic [4:0] trial,
  output logic [4:0] result,
  output logic       cal,
  output logic       drive,
  output logic       swap,
  output logic       en,
  output logic       done
);

  // DRIVE PERIOD AND STROBES
  localparam logic [5:0] LAST_PHASE = 6'd36;
  localparam logic [5:0] HIGH_PHASES = 6'd19;
  localparam logic [5:0] STROBE_PHASE = 6'd9;
  localparam logic [3:0] LAST_VOTE = 4'd3;
  localparam logic [2:0] MAJORITY = 3'd3;
  localparam logic [3:0] LAST_TIMED = 4'd1;
  // The strobe of clock 0 is taken on the edge where swap toggles, so the timing counts clocks 1 to 18 only.
  // The crossing lies between 0.25 and 18.75 clocks, so strobe 0 always reads positive and carries nothing.
  localparam logic [5:0] FIRST_TIMED_PHASE = 6'd1;
  // Two periods of 8.5 positive strobes each when the crossing falls on the vote strobe.
  localparam logic [5:0] TARGET_COUNT = 6'd17;
  // A timed code more than two clocks off the target on its wrong side means a disturbed search.
  localparam logic [5:0] COUNT_MARGIN = 6'd4;
  localparam logic [3:0] LAST_SETTLE = 4'(SETTLE_PERIODS - 1);
  localparam logic [3:0] LAST_FIRST_SETTLE = 4'(FIRST_SETTLE_PERIODS - 1);
  localparam logic [3:0] LAST_SECOND_SETTLE = 4'(SECOND_SETTLE_PERIODS - 1);
  localparam logic [5:0] LAST_FINISH_PHASE = 6'd1;
  localparam logic [4:0] MIDDLE_CODE = 5'd16;
  localparam logic [4:0] TOP_CODE = 5'd31;

  typedef enum logic [2:0] {
    IDLE,
    SETTLE,
    VOTE,
    TIMING,
    FINISH
  } search_step;

  search_step step, step_next;
  logic [5:0] phase, phase_next;
  logic [3:0] periods, periods_next;
  logic [2:0] position, position_next;
  logic [4:0] trial_next;
  logic [4:0] lower, lower_next;
  logic [2:0] votes, votes_next;
  logic [5:0] count, count_next;
  logic [5:0] first_count, first_count_next;
  logic second, second_next;
  logic [4:0] result_next;
  logic done_next;
  logic swap_next;
  logic swap_previous;
  logic cal_next;
  logic drive_next;
  logic en_next;

  logic boundary;
  logic decision;
  logic [4:0] mask;
  logic [4:0] kept;
  logic [3:0] last_settle;
  logic [5:0] lower_count;
  logic [5:0] upper_count;
  logic [5:0] lower_distance;
  logic [5:0] upper_distance;
  logic consistent;
  logic [4:0] nearer;
  logic [4:0] result_candidate, result_candidate_next;
  logic commit, commit_next;

  // The comparator latched with the swap that was set before its strobe edge, one clock before cmp is read.
  assign decision = cmp ^ swap_previous;
  assign boundary = phase == LAST_PHASE;
  assign mask = 5'd1 << position;
  assign kept = (votes >= MAJORITY) ? trial : (trial & ~mask);
  assign last_settle = second ? LAST_SECOND_SETTLE : ((position == 3'd4) ? LAST_FIRST_SETTLE : LAST_SETTLE);
  assign busy = step != IDLE;

  // NEARER CODE
  // A tie keeps the lower code.
  always_comb begin
    if (trial == lower) begin
      lower_count = count;
      upper_count = first_count;
    end else begin
      lower_count = first_count;
      upper_count = count;
    end
    lower_distance = (lower_count > TARGET_COUNT) ? lower_count - TARGET_COUNT : TARGET_COUNT - lower_count;
    upper_distance = (upper_count > TARGET_COUNT) ? upper_count - TARGET_COUNT : TARGET_COUNT - upper_count;
    nearer = (second && upper_distance < lower_distance) ? lower + 5'd1 : lower;
  end

  // CONSISTENCY
  // The lower code must not cross early and the upper code not late, each within the margin. Code 0 may
  // cross early and code 31 timed alone must not cross early. A clock that stopped with cal high leaves the
  // resonator ringing off its drive, so a failed check keeps the old result and leaves done low.
  assign consistent = (lower == 5'd0 || lower_count + COUNT_MARGIN >= TARGET_COUNT)
                      && (!second || upper_count <= TARGET_COUNT + COUNT_MARGIN);

  // NEXT STATE
  always_comb begin
    step_next = step;
    phase_next = phase;
    periods_next = periods;
    position_next = position;
    trial_next = trial;
    lower_next = lower;
    votes_next = votes;
    count_next = count;
    first_count_next = first_count;
    second_next = second;
    result_next = result;
    done_next = done;
    swap_next = swap;
    result_candidate_next = result_candidate;
    commit_next = commit;

    if (clear) begin
      step_next = IDLE;
      swap_next = 1'b0;
    end else if (step == IDLE) begin
      if (launch) begin
        step_next = SETTLE;
        phase_next = 6'd0;
        periods_next = 4'd0;
        position_next = 3'd4;
        trial_next = MIDDLE_CODE;
        second_next = 1'b0;
        done_next = 1'b0;
        swap_next = 1'b0;
      end
    end else begin
      phase_next = boundary ? 6'd0 : phase + 6'd1;
      if (boundary) swap_next = ~swap;

      case (step)
        SETTLE: begin
          if (boundary) begin
            if (periods == last_settle) begin
              if (second) step_next = TIMING;
              else step_next = VOTE;
              periods_next = 4'd0;
              votes_next = 3'd0;
              count_next = 6'd0;
            end else begin
              periods_next = periods + 4'd1;
            end
          end
        end

        VOTE: begin
          if (phase == STROBE_PHASE) votes_next = votes + {2'd0, decision};
          if (boundary) begin
            periods_next = periods + 4'd1;
            if (periods == LAST_VOTE) begin
              periods_next = 4'd0;
              count_next = 6'd0;
              if (position == 3'd0) begin
                // The code on the DAC is timed first, with no new wait.
                lower_next = kept;
                step_next = TIMING;
              end else begin
                position_next = position - 3'd1;
                trial_next = kept | (mask >> 1);
                step_next = SETTLE;
              end
            end
          end
        end

        TIMING: begin
          if (phase >= FIRST_TIMED_PHASE && phase < HIGH_PHASES) count_next = count + {5'd0, decision};
          if (boundary) begin
            periods_next = periods + 4'd1;
            if (periods == LAST_TIMED) begin
              periods_next = 4'd0;
              if (!second && lower != TOP_CODE) begin
                first_count_next = count;
                second_next = 1'b1;
                trial_next = (trial == lower) ? lower + 5'd1 : lower;
                step_next = SETTLE;
              end else begin
                result_candidate_next = nearer;
                commit_next = consistent;
                swap_next = 1'b0;
                step_next = FINISH;
              end
            end
          end
        end

        // The commit waits two clocks after the final boundary, so that a pd raised before it reaches clear
        // in time. In the clock between, commit samples stop_held as the first stage of a synchroniser whose
        // second stage is result and done, so that only a pd raised in the last clock before done lets it rise.
        FINISH: begin
          if (phase != LAST_FINISH_PHASE) begin
            commit_next = commit & ~stop_held;
          end else begin
            if (commit) begin
              result_next = result_candidate;
              done_next = 1'b1;
            end
            step_next = IDLE;
          end
        end

        default: step_next = IDLE;
      endcase
    end
  end

  // OUTPUTS
  // en rises one clock before the first strobe of a vote (clock 9) or of a timing period (clock 0, not counted).
  always_comb begin
    cal_next = step_next != IDLE && step_next != FINISH;
    drive_next = cal_next && (phase_next < HIGH_PHASES);
    case (step_next)
      VOTE: en_next = (periods_next != 4'd0) || (phase_next >= STROBE_PHASE - 6'd1);
      TIMING: en_next = 1'b1;
      SETTLE: en_next = second_next && (periods_next == LAST_SECOND_SETTLE) && (phase_next == LAST_PHASE);
      default: en_next = 1'b0;
    endcase
  end

  // REGISTERS
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      step <= IDLE;
      phase <= 6'd0;
      periods <= 4'd0;
      position <= 3'd4;
      trial <= MIDDLE_CODE;
      lower <= MIDDLE_CODE;
      votes <= 3'd0;
      count <= 6'd0;
      first_count <= 6'd0;
      second <= 1'b0;
      result <= MIDDLE_CODE;
      done <= 1'b0;
      result_candidate <= MIDDLE_CODE;
      commit <= 1'b0;
      swap <= 1'b0;
      swap_previous <= 1'b0;
      cal <= 1'b0;
      drive <= 1'b0;
      en <= 1'b0;
    end else begin
      step <= step_next;
      phase <= phase_next;
      periods <= periods_next;
      position <= position_next;
      trial <= trial_next;
      lower <= lower_next;
      votes <= votes_next;
      count <= count_next;
      first_count <= first_count_next;
      second <= second_next;
      result <= result_next;
      done <= done_next;
      result_candidate <= result_candidate_next;
      commit <= commit_next;
      swap <= swap_next;
      swap_previous <= swap;
      cal <= cal_next;
      drive <= drive_next;
      en <= en_next;
    end
  end

endmodule
