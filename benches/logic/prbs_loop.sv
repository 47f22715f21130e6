// PRBS generator into the checker through an error mask, for the logic bench
module prbs_loop (
    input  logic        ck1,
    input  logic        reset,
    input  logic        long_pattern,
    input  logic        checker_enable,
    input  logic        clear,
    input  logic [15:0] error_mask,
    output logic [15:0] tx_word,
    output logic        locked,
    output logic [15:0] error_count
);

  prbs_generator generator (
      .ck1, .reset, .long_pattern, .word(tx_word)
  );

  prbs_checker pattern_checker (
      .ck1, .reset,
      .enable(checker_enable),
      .pattern({1'b0, long_pattern}),
      .clear,
      .word(tx_word ^ error_mask),
      .locked, .error_count
  );

endmodule
