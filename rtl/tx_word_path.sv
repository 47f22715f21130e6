// TX word path: a 16-bit word each ck1 cycle into four lines at 2 GHz for the 4:2 latch mux.
// The word comes from the PRBS generator or from the fixed word register, bit 0 sent first.
// The 16:8 stage puts the low byte on its eight lines while ck1 is low and the high byte
// while ck1 is high. The 8:4 stage sends the first four bits of a byte after ck2 falls and
// the last four after ck2 rises, in the line order that tx_mux4 reads (d0 d2 d1 d3).
// LANE picks the generator's phase, so the 16 lanes of a die send streams of their own.
module tx_word_path #(
    parameter int unsigned LANE = 0
) (
    input  logic        ck1,
    input  logic        ck2,
    input  logic        reset,
    input  logic [1:0]  pattern,
    input  logic [15:0] fixed_word,
    output logic [15:0] word,
    output logic [3:0]  d
);

  typedef enum logic [1:0] {Prbs7, Prbs15, FixedWord} pattern_e;

  logic [15:0] prbs_word;
  logic [7:0]  byte_rise, byte_fall, byte_lines;
  logic [3:0]  first_bits, last_bits, last_held, rise_lines, fall_lines;

  prbs_generator #(.LANE(LANE)) generator (
      .ck1, .reset,
      .long_pattern(pattern == Prbs15),
      .word(prbs_word)
  );

  // Word register
  always_ff @(posedge ck1 or posedge reset)
    if (reset) word <= '0;
    else       word <= (pattern == FixedWord) ? fixed_word : prbs_word;

  // Both stages are double data rate as an XOR of a rising-edge and a falling-edge register.
  // Every change of a line is then launched by one clock edge through one XOR, so STA
  // times them as plain register paths, and no clock is ever used as data.

  // 16:8 stage on ck1
  always_ff @(negedge ck1 or posedge reset)
    if (reset) byte_fall <= '0;
    else       byte_fall <= word[7:0] ^ byte_rise;

  always_ff @(posedge ck1 or posedge reset)
    if (reset) byte_rise <= '0;
    else       byte_rise <= word[15:8] ^ byte_fall;

  assign byte_lines = byte_rise ^ byte_fall;

  // 8:4 stage on ck2, tx_mux4 sends d0 d2 d1 d3
  assign first_bits = {byte_lines[3], byte_lines[1], byte_lines[2], byte_lines[0]};
  assign last_bits  = {byte_lines[7], byte_lines[5], byte_lines[6], byte_lines[4]};

  // The word stage's ck2 is retimed on ck8, so the byte lines change just after a ck2 fall
  // and stay until after the next one. The last four bits are held from the falling edge
  // for the rising-edge register.
  always_ff @(negedge ck2 or posedge reset)
    if (reset) begin
      fall_lines <= '0;
      last_held  <= '0;
    end else begin
      fall_lines <= first_bits ^ rise_lines;
      last_held  <= last_bits;
    end

  always_ff @(posedge ck2 or posedge reset)
    if (reset) rise_lines <= '0;
    else       rise_lines <= last_held ^ fall_lines;

  assign d = rise_lines ^ fall_lines;

endmodule
