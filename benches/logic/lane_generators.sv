// The PRBS generators of lanes 0 to 15 on one clock and one reset, lane k in words[16k+15:16k]
module lane_generators (
    input  logic         ck1,
    input  logic         reset,
    input  logic         long_pattern,
    output logic [255:0] words
);

  for (genvar lane = 0; lane < 16; lane++) begin : lanes
    prbs_generator #(.LANE(lane)) generator (
        .ck1, .reset, .long_pattern, .word(words[16*lane +: 16])
    );
  end

endmodule
