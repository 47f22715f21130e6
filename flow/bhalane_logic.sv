// Both logic blocks of the slice as one design for the flow, ports prefixed by side
module bhalane_logic (
    input  logic        rx_ck1,
    input  logic        rx_ck2,
    input  logic        rx_reset,
    input  logic [3:0]  demux_a,
    input  logic [3:0]  demux_b,
    input  logic [2:0]  address,
    input  logic [15:0] write_data,
    input  logic        write_enable,
    output logic [15:0] read_data,
    output logic        cal,
    output logic [5:0]  trim_a,
    output logic [5:0]  trim_b,
    output logic [4:0]  delay_gray,
    output logic [15:0] rx_word,
    output logic [7:0]  status,

    input  logic        tx_ck1,
    input  logic        tx_ck2,
    input  logic        tx_reset,
    input  logic [1:0]  pattern,
    input  logic [15:0] fixed_word,
    output logic [15:0] tx_word,
    output logic [3:0]  d
);

  rx_logic receive (
      .ck1(rx_ck1), .ck2(rx_ck2), .reset(rx_reset),
      .demux_a, .demux_b, .address, .write_data, .write_enable, .read_data,
      .cal, .trim_a, .trim_b, .delay_gray, .word(rx_word), .status
  );

  // The slice is lane d6
  tx_word_path #(.LANE(6)) transmit (
      .ck1(tx_ck1), .ck2(tx_ck2), .reset(tx_reset),
      .pattern, .fixed_word, .word(tx_word), .d
  );

endmodule
