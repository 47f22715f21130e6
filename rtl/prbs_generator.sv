// PRBS7 or PRBS15 source, 16 bits a cycle with bit 0 sent first
module prbs_generator (
    input  logic        ck1,
    input  logic        reset,
    input  logic        long_pattern,
    output logic [15:0] word
);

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
  assign start = (long_pattern ? (history == '0) : (history[6:0] == '0)) ? '1 : history;
  assign {next_history, next_word} = run_ahead(start, long_pattern);

  always_ff @(posedge ck1 or posedge reset)
    if (reset) begin
      history <= '1;
      word    <= '0;
    end else begin
      history <= next_history;
      word    <= next_word;
    end

endmodule
