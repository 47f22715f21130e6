// Training sequencer: comparator offset calibration, clock centring and word alignment.
// Calibration steps each trim from code 32 toward the side that the majority of 16 decisions
// shows until the majority flips, and keeps whichever of the last two codes had a count
// nearer 8. Centring sweeps the delay code 0 to 31, counts PRBS errors over a window at each
// code and settles in the middle of the longest error-free run. Alignment, a command of its
// own, waits for a steady word and tries each slip against the alignment word.
module training_sequencer #(
    parameter logic [15:0] ALIGN_WORD      = 16'h12EB,
    parameter int unsigned BUDGET          = 4096,
    parameter int unsigned ALIGN_BUDGET    = 512,
    parameter int unsigned TRIM_SETTLE     = 4,
    parameter int unsigned MAX_TRIM_STEPS  = 64,
    parameter int unsigned CODE_WAIT       = 16,
    parameter int unsigned LOCK_LIMIT      = 16,
    parameter int unsigned WINDOW_WORDS    = 64,
    parameter int unsigned SLIP_SETTLE     = 2
) (
    input  logic        ck1,
    input  logic        reset,

    input  logic        start_training,
    input  logic        start_alignment,

    input  logic [15:0] raw_word,
    input  logic [15:0] word,
    input  logic        locked,
    input  logic [15:0] error_count,
    input  logic [4:0]  delay_code,

    output logic        cal,
    output logic [5:0]  trim_a,
    output logic [5:0]  trim_b,
    output logic [4:0]  delay_target,
    output logic [3:0]  slip,
    output logic        checker_enable,
    output logic        checker_clear,

    output logic        busy,
    output logic        done,
    output logic [3:0]  fail_code,
    output logic        end_of_line
);

  typedef enum logic [3:0] {
    Idle, TrimSettle, TrimCount, TrimDecide,
    CentreMove, CentreWait, CentreLock, CentreCount, CentreNext, CentreDecide, CentreSet,
    AlignWait, AlignSettle, AlignCompare
  } state_e;

  localparam logic [3:0] FailNone = 4'd0, FailTrimA = 4'd1, FailTrimB = 4'd2,
                         FailNoEye = 4'd3, FailCentreTime = 4'd4, FailAlignTime = 4'd5,
                         FailNoSlip = 4'd6;
  localparam int unsigned BudgetBits = $clog2(BUDGET > ALIGN_BUDGET ? BUDGET : ALIGN_BUDGET);

  state_e                state, next_state;
  logic [3:0]            next_fail;

  logic                  comparator;
  logic [5:0]            trim_code, previous_code;
  logic [6:0]            steps;
  logic [4:0]            votes, previous_votes, side_ones;
  logic                  vote_words, previous_high, have_previous;
  logic                  vote_high, flipped, keep_current, trim_stuck;

  logic [7:0]            timer;
  logic [BudgetBits-1:0] budget;
  logic                  calibrating, centring, aligning, budget_out, phase_change;

  logic                  at_target, lost, code_clean, window_clean;
  logic [5:0]            run_length, best_length;
  logic [4:0]            run_start, best_start, middle;

  logic [15:0]           last_word;
  logic [1:0]            equal_words;

  function automatic logic [4:0] distance_from_half(input logic [4:0] count);
    return (count >= 5'd8) ? count - 5'd8 : 5'd8 - count;
  endfunction

  // Phases
  assign calibrating = (state == TrimSettle) || (state == TrimCount) || (state == TrimDecide);
  assign centring    = (state == CentreMove) || (state == CentreWait) || (state == CentreLock)
                    || (state == CentreCount) || (state == CentreNext) || (state == CentreDecide)
                    || (state == CentreSet);
  assign aligning    = (state == AlignWait) || (state == AlignSettle) || (state == AlignCompare);
  assign budget_out  = aligning ? (budget == BudgetBits'(ALIGN_BUDGET - 1))
                                : (budget == BudgetBits'(BUDGET - 1));

  // Calibration vote
  always_comb begin
    side_ones = '0;
    for (int m = 0; m < 8; m++)
      side_ones = side_ones + 5'(raw_word[2 * m + comparator]);
  end

  assign trim_code    = comparator ? trim_b : trim_a;
  assign vote_high    = (votes > 5'd8);
  assign flipped      = have_previous && (vote_high != previous_high);
  assign keep_current = distance_from_half(votes) <= distance_from_half(previous_votes);
  assign trim_stuck   = (steps == 7'(MAX_TRIM_STEPS)) || (vote_high && trim_code == 6'd63)
                     || (!vote_high && trim_code == 6'd0);
  assign phase_change = (state == TrimDecide) && flipped;

  // Centring window
  assign at_target    = (delay_code == delay_target);
  assign window_clean = !lost && locked && (error_count == '0);
  assign middle       = best_start + 5'((best_length - 6'd1) >> 1);

  // Next state
  always_comb begin
    next_state = state;
    next_fail  = FailNone;
    case (state)
      Idle:
        if (start_training) next_state = TrimSettle;
        else if (start_alignment) next_state = AlignWait;

      TrimSettle:
        if (timer == 8'(TRIM_SETTLE - 1)) next_state = TrimCount;

      TrimCount:
        if (vote_words) next_state = TrimDecide;

      TrimDecide:
        if (flipped && comparator) next_state = CentreMove;
        else if (flipped) next_state = TrimSettle;
        else if (trim_stuck) begin
          next_state = Idle;
          next_fail  = comparator ? FailTrimB : FailTrimA;
        end else next_state = TrimSettle;

      CentreMove:
        if (at_target) next_state = CentreWait;

      CentreWait:
        if (!at_target) next_state = CentreMove;
        else if (timer == 8'(CODE_WAIT - 1)) next_state = CentreLock;

      CentreLock:
        if (!at_target) next_state = CentreMove;
        else if (locked) next_state = CentreCount;
        else if (timer == 8'(LOCK_LIMIT - 1)) next_state = CentreNext;

      CentreCount:
        if (!at_target) next_state = CentreMove;
        else if (timer == 8'(WINDOW_WORDS + 1)) next_state = CentreNext;

      CentreNext:
        if (delay_target == 5'd31) next_state = CentreDecide;
        else next_state = CentreMove;

      CentreDecide:
        if (best_length == '0) begin
          next_state = Idle;
          next_fail  = FailNoEye;
        end else next_state = CentreSet;

      CentreSet:
        if (at_target) next_state = Idle;

      AlignWait:
        if (equal_words == 2'd3) next_state = AlignSettle;

      AlignSettle:
        if (timer == 8'(SLIP_SETTLE - 1)) next_state = AlignCompare;

      AlignCompare:
        if (word == ALIGN_WORD) next_state = Idle;
        else if (slip == 4'd15) begin
          next_state = Idle;
          next_fail  = FailNoSlip;
        end else next_state = AlignSettle;

      default:
        next_state = Idle;
    endcase

    // Time-outs
    if (state != Idle && budget_out) begin
      next_state = Idle;
      if (calibrating) next_fail = comparator ? FailTrimB : FailTrimA;
      else if (centring) next_fail = FailCentreTime;
      else next_fail = FailAlignTime;
    end
  end

  always_ff @(posedge ck1 or posedge reset)
    if (reset) state <= Idle;
    else state <= next_state;

  // Status
  always_ff @(posedge ck1 or posedge reset)
    if (reset) begin
      busy      <= 1'b0;
      done      <= 1'b0;
      fail_code <= FailNone;
    end else if (state == Idle && next_state != Idle) begin
      busy      <= 1'b1;
      done      <= 1'b0;
      fail_code <= FailNone;
    end else if (state != Idle && next_state == Idle) begin
      busy      <= 1'b0;
      done      <= 1'b1;
      fail_code <= next_fail;
    end

  always_ff @(posedge ck1 or posedge reset)
    if (reset) end_of_line <= 1'b0;
    else if (state == Idle && start_training) end_of_line <= 1'b0;
    else if (state == CentreDecide && best_length != '0)
      end_of_line <= (best_start == 5'd0) || (6'(best_start) + best_length == 6'd32);

  always_ff @(posedge ck1 or posedge reset)
    if (reset) cal <= 1'b0;
    else cal <= (next_state == TrimSettle) || (next_state == TrimCount)
             || (next_state == TrimDecide);

  // Time in the state, and in the phase
  always_ff @(posedge ck1 or posedge reset)
    if (reset) timer <= '0;
    else if (next_state != state) timer <= '0;
    else if (timer != 8'hFF) timer <= timer + 8'd1;

  always_ff @(posedge ck1 or posedge reset)
    if (reset) budget <= '0;
    else if (state == Idle || phase_change) budget <= '0;
    else if (!budget_out) budget <= budget + 1'b1;

  // Offset calibration
  always_ff @(posedge ck1 or posedge reset)
    if (reset) begin
      votes      <= '0;
      vote_words <= 1'b0;
    end else if (state == TrimCount) begin
      votes      <= votes + side_ones;
      vote_words <= 1'b1;
    end else if (state != TrimDecide) begin
      votes      <= '0;
      vote_words <= 1'b0;
    end

  always_ff @(posedge ck1 or posedge reset)
    if (reset) begin
      comparator     <= 1'b0;
      trim_a         <= 6'd32;
      trim_b         <= 6'd32;
      steps          <= '0;
      have_previous  <= 1'b0;
      previous_high  <= 1'b0;
      previous_votes <= '0;
      previous_code  <= '0;
    end else if (state == Idle && start_training) begin
      comparator    <= 1'b0;
      trim_a        <= 6'd32;
      trim_b        <= 6'd32;
      steps         <= '0;
      have_previous <= 1'b0;
    end else if (state == TrimDecide && next_state != Idle) begin
      if (flipped) begin
        if (!keep_current) begin
          if (comparator) trim_b <= previous_code;
          else trim_a <= previous_code;
        end
        comparator    <= 1'b1;
        steps         <= '0;
        have_previous <= 1'b0;
      end else begin
        if (comparator) trim_b <= vote_high ? trim_b + 6'd1 : trim_b - 6'd1;
        else trim_a <= vote_high ? trim_a + 6'd1 : trim_a - 6'd1;
        steps          <= steps + 7'd1;
        have_previous  <= 1'b1;
        previous_high  <= vote_high;
        previous_votes <= votes;
        previous_code  <= trim_code;
      end
    end

  // Clock centring
  always_ff @(posedge ck1 or posedge reset)
    if (reset) delay_target <= '0;
    else if (state == TrimDecide && comparator && flipped) delay_target <= '0;
    else if (state == CentreNext && delay_target != 5'd31) delay_target <= delay_target + 5'd1;
    else if (state == CentreDecide) delay_target <= middle;

  always_ff @(posedge ck1 or posedge reset)
    if (reset) checker_clear <= 1'b0;
    else checker_clear <= (state == CentreLock) && (next_state == CentreCount);

  always_ff @(posedge ck1 or posedge reset)
    if (reset) lost <= 1'b0;
    else if (state != CentreCount) lost <= 1'b0;
    else if (!locked) lost <= 1'b1;

  always_ff @(posedge ck1 or posedge reset)
    if (reset) code_clean <= 1'b0;
    else if (next_state == CentreNext) code_clean <= (state == CentreCount) && window_clean;

  always_ff @(posedge ck1 or posedge reset)
    if (reset) begin
      run_start   <= '0;
      run_length  <= '0;
      best_start  <= '0;
      best_length <= '0;
    end else if (state == Idle) begin
      run_length  <= '0;
      best_length <= '0;
    end else if (state == CentreNext) begin
      if (code_clean) begin
        run_length <= run_length + 6'd1;
        if (run_length == '0) run_start <= delay_target;
        if (run_length + 6'd1 > best_length) begin
          best_length <= run_length + 6'd1;
          best_start  <= (run_length == '0) ? delay_target : run_start;
        end
      end else run_length <= '0;
    end

  assign checker_enable = centring;

  // Word alignment
  always_ff @(posedge ck1 or posedge reset)
    if (reset) last_word <= '0;
    else last_word <= word;

  always_ff @(posedge ck1 or posedge reset)
    if (reset) equal_words <= '0;
    else if (state != AlignWait || word != last_word) equal_words <= '0;
    else if (equal_words != 2'd3) equal_words <= equal_words + 2'd1;

  always_ff @(posedge ck1 or posedge reset)
    if (reset) slip <= '0;
    else if (state == AlignWait && next_state == AlignSettle) slip <= '0;
    else if (state == AlignCompare && next_state == AlignSettle) slip <= slip + 4'd1;

endmodule
