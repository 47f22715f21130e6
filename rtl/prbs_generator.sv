// PRBS7 or PRBS15 source, 16 bits a cycle with bit 0 sent first.
// Reset clears the register, and a cleared register restarts at the lane's own seed for the
// pattern in use, so lane k sends lane 0's stream advanced by 8k bits of PRBS7 or 2048k bits
// of PRBS15. Lane 0 starts from all ones. The seeds are in prbs_lane_seeds.svh.
module prbs_generator #(
    parameter int unsigned LANE = 0
) (
    input  logic        ck1,
    input  logic        reset,
    input  logic        long_pattern,
    output logic [15:0] word
);

`include "prbs_lane_seeds.svh"

  if (LANE > 15) begin : lane_check
    $error("prbs_generator: LANE must be 0 to 15, the lanes of the seed tables");
  end

  // PRBS7 reads only bits 6:0, and the ones above them keep lane 0's start at all ones
  localparam logic [14:0] SEED7  = {8'hFF, PRBS7_SEEDS[7*LANE +: 7]};
  localparam logic [14:0] SEED15 = PRBS15_SEEDS[15*LANE +: 15];

  // The register holds the last 15 bits sent, the newest in bit 0
  logic [14:0] history, start, next_history;
  logic [15:0] next_word;

  function automatic logic [30:0] run_ahead(input logic [14:0] first, input logic long);
    logic [14:0] register;
    logic [15:0] bits;
    register = first;
    for (int j = 0; j < 16; j++) begin
      bits[j]  = long ? (register[14] ^ register[13]) : (register[6] ^ register[5]);
      register = {register[13:0], bits[j]};
    end
    return {register, bits};
  endfunction

  // PRBS15 history can hold seven zeros, which would stall PRBS7 after a pattern change
  assign start = long_pattern ? ((history == '0) ? SEED15 : history)
                              : ((history[6:0] == '0) ? SEED7 : history);

  assign {next_history, next_word} = run_ahead(start, long_pattern);

  always_ff @(posedge ck1 or posedge reset)
    if (reset) begin
      history <= '0;
      word    <= '0;
    end else begin
      history <= next_history;
      word    <= next_word;
    end

endmodule
