// TX word path on dividers from ck4, and the RX word former, for the logic bench
module word_path_loop #(
    parameter int DIVIDER_PS = 20,
    parameter int RETIMED_PS = 219
) (
    input  logic        ck4,
    input  logic        tx_reset,
    input  logic [1:0]  pattern,
    input  logic [15:0] fixed_word,
    output logic        tx_ck2,
    output logic        tx_ck1,
    output logic [15:0] tx_word,
    output logic [3:0]  d,

    input  logic        rx_ck1,
    input  logic        rx_ck2,
    input  logic        rx_reset,
    input  logic [3:0]  demux_a,
    input  logic [3:0]  demux_b,
    input  logic [3:0]  slip,
    output logic [15:0] raw_word,
    output logic [15:0] word
);

  logic divider_ck2;

  // TX dividers, stopped low while in reset
  always @(posedge ck4 or posedge tx_reset)
    if (tx_reset) divider_ck2 <= 1'b0;
    else          divider_ck2 <= #(DIVIDER_PS) ~divider_ck2;

  always @(posedge divider_ck2 or posedge tx_reset)
    if (tx_reset) tx_ck1 <= 1'b0;
    else          tx_ck1 <= #(DIVIDER_PS) ~tx_ck1;

  // The word stage's ck2 is the divider's own, retimed on ck8 I rising and then on ck8 Q
  // falling. Both retime flops are left out and each edge is moved to RETIMED_PS after the
  // ck4 rise that started it, about 218.75 ps with equal flop and divider delays.
  always @(divider_ck2)
    tx_ck2 <= #(RETIMED_PS - DIVIDER_PS) divider_ck2;

  tx_word_path transmitter (
      .ck1(tx_ck1), .ck2(tx_ck2), .reset(tx_reset),
      .pattern, .fixed_word, .word(tx_word), .d
  );

  word_former former (
      .ck1(rx_ck1), .ck2(rx_ck2), .reset(rx_reset),
      .demux_a, .demux_b, .slip, .raw_word, .word
  );

endmodule
