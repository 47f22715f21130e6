// Self-locking PRBS checker with a saturating error counter.
// It loads its register from the last 15 bits of a received word, then predicts the next
// word from its own register, so a wrong bit is counted once and never enters the prediction.
// One clean predicted word locks it, and RELOCK_WORDS words in a row with at least
// BAD_WORD_ERRORS wrong bits (a slipped stream gives about 8) send it back to search.
// In word mode it compares every word with the alignment word instead.
module prbs_checker #(
    parameter logic [15:0] ALIGN_WORD      = 16'h12EB,
    parameter int unsigned BAD_WORD_ERRORS = 4,
    parameter int unsigned RELOCK_WORDS    = 4
) (
    input  logic        ck1,
    input  logic        reset,
    input  logic        enable,
    input  logic [1:0]  pattern,
    input  logic        clear,
    input  logic [15:0] word,
    output logic        locked,
    output logic [15:0] error_count
);

  typedef enum logic [1:0] {Search, Verify, Locked} state_e;

  state_e      state, next_state;
  logic [14:0] history;
  logic [14:0] loaded, advanced;
  logic [15:0] expected;
  logic [4:0]  errors;
  logic [1:0]  last_pattern;
  logic        long_pattern, word_mode, seed_zero, bad_word, relock;
  logic [$clog2(RELOCK_WORDS + 1)-1:0] bad_words;
  logic [16:0] sum;

  assign long_pattern = (pattern == 2'd1);
  assign word_mode    = pattern[1];

  // Register loaded from the word, newest bit in bit 0
  always_comb
    for (int k = 0; k < 15; k++)
      loaded[k] = word[15 - k];

  assign seed_zero = long_pattern ? (loaded == '0) : (loaded[6:0] == '0);

  // Sixteen steps of the register, returned as {register after, bits}
  function automatic logic [30:0] run_ahead(input logic [14:0] start, input logic long);
    logic [14:0] register;
    logic [15:0] bits;
    register = start;
    for (int j = 0; j < 16; j++) begin
      bits[j]  = long ? (register[14] ^ register[13]) : (register[6] ^ register[5]);
      register = {register[13:0], bits[j]};
    end
    return {register, bits};
  endfunction

  // Prediction of this word and the register after it
  logic [15:0] predicted;

  assign {advanced, predicted} = run_ahead(history, long_pattern);
  assign expected = word_mode ? ALIGN_WORD : predicted;

  always_comb begin
    errors = '0;
    for (int j = 0; j < 16; j++)
      errors = errors + 5'(expected[j] ^ word[j]);
  end

  assign bad_word = (errors >= 5'(BAD_WORD_ERRORS));
  assign relock   = bad_word && (bad_words == $bits(bad_words)'(RELOCK_WORDS - 1)) && !word_mode;

  // Lock state
  always_comb begin
    next_state = state;
    if (!enable || pattern != last_pattern)
      next_state = Search;
    else
      case (state)
        Search:  if (word_mode) next_state = Locked;
                 else if (!seed_zero) next_state = Verify;
        Verify:  if (errors == '0) next_state = Locked;
                 else if (seed_zero) next_state = Search;
        Locked:  if (relock) next_state = Search;
        default: next_state = Search;
      endcase
  end

  always_ff @(posedge ck1 or posedge reset)
    if (reset) state <= Search;
    else state <= next_state;

  always_ff @(posedge ck1 or posedge reset)
    if (reset) last_pattern <= '0;
    else last_pattern <= pattern;

  // Register: loaded while searching, then run on its own prediction
  always_ff @(posedge ck1 or posedge reset)
    if (reset) history <= '1;
    else if (state == Locked || (state == Verify && errors == '0)) history <= advanced;
    else history <= loaded;

  // Persistent errors
  always_ff @(posedge ck1 or posedge reset)
    if (reset) bad_words <= '0;
    else if (state != Locked || !bad_word || relock) bad_words <= '0;
    else bad_words <= bad_words + 1'b1;

  // Saturating error counter
  assign sum = {1'b0, error_count} + 17'(errors);

  always_ff @(posedge ck1 or posedge reset)
    if (reset) error_count <= '0;
    else if (clear) error_count <= '0;
    else if (state == Locked && enable && pattern == last_pattern) error_count <= sum[16] ? 16'hFFFF : sum[15:0];

  assign locked = (state == Locked);

endmodule
