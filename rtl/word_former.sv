// Word former: eight demux bits every ck2 period into a 16-bit word on ck1.
// The first rank takes the demux outputs on the falling ck2 edge, opposite to the demux
// launch, and keeps the group before it. On ck1 the two groups form the raw word (A bits
// in the even positions), and the slip picks 16 bits out of the last two raw words.
module word_former (
    input  logic        ck1,
    input  logic        ck2,
    input  logic        reset,
    input  logic [3:0]  demux_a,
    input  logic [3:0]  demux_b,
    input  logic [3:0]  slip,
    output logic [15:0] raw_word,
    output logic [15:0] word
);

  logic [7:0]  group, newest_group, older_group;
  logic [15:0] previous_raw;
  logic [31:0] window;

  // Line order A0 B0 A1 B1 A2 B2 A3 B3
  always_comb
    for (int m = 0; m < 4; m++) begin
      group[2 * m]     = demux_a[m];
      group[2 * m + 1] = demux_b[m];
    end

  // First rank on ck2
  always_ff @(negedge ck2 or posedge reset)
    if (reset) begin
      newest_group <= '0;
      older_group  <= '0;
    end else begin
      newest_group <= group;
      older_group  <= newest_group;
    end

  // Words on ck1, oldest bit in bit 0
  assign window = {raw_word, previous_raw};

  always_ff @(posedge ck1 or posedge reset)
    if (reset) begin
      raw_word     <= '0;
      previous_raw <= '0;
      word         <= '0;
    end else begin
      raw_word     <= {newest_group, older_group};
      previous_raw <= raw_word;
      word         <= window[slip +: 16];
    end

endmodule
