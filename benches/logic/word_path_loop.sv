// TX word path on dividers from ck4, and the RX word former, for the logic bench
module word_path_loop #(
    parameter int DIVIDER_PS = 20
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

  // TX dividers, stopped low while in reset
  always @(posedge ck4 or posedge tx_reset)
    if (tx_reset) tx_ck2 <= 1'b0;
    else          tx_ck2 <= #(DIVIDER_PS) ~tx_ck2;

  always @(posedge tx_ck2 or posedge tx_reset)
    if (tx_reset) tx_ck1 <= 1'b0;
    else          tx_ck1 <= #(DIVIDER_PS) ~tx_ck1;

  tx_word_path transmitter (
      .ck1(tx_ck1), .ck2(tx_ck2), .reset(tx_reset),
      .pattern, .fixed_word, .word(tx_word), .d
  );

  word_former former (
      .ck1(rx_ck1), .ck2(rx_ck2), .reset(rx_reset),
      .demux_a, .demux_b, .slip, .raw_word, .word
  );

endmodule
