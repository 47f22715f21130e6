// Delay-line code mover: one step toward the target, at most once every STEP_WAIT cycles.
// The code leaves in Gray code from its own register, so the line's untimed capture sees
// one pin move.
module delay_stepper #(
    parameter int unsigned STEP_WAIT = 8
) (
    input  logic       ck1,
    input  logic       reset,
    input  logic [4:0] target,
    output logic [4:0] code,
    output logic [4:0] gray
);

  localparam int unsigned WaitBits = $clog2(STEP_WAIT);

  logic [WaitBits-1:0] since_step;
  logic [4:0]          next_code;
  logic                step;

  assign step      = (code != target) && (since_step == WaitBits'(STEP_WAIT - 1));
  assign next_code = (target > code) ? code + 5'd1 : code - 5'd1;

  always_ff @(posedge ck1 or posedge reset)
    if (reset) begin
      code <= '0;
      gray <= '0;
    end else if (step) begin
      code <= next_code;
      gray <= next_code ^ (next_code >> 1);
    end

  // Cycles since the last step
  always_ff @(posedge ck1 or posedge reset)
    if (reset) since_step <= WaitBits'(STEP_WAIT - 1);
    else if (step) since_step <= '0;
    else if (since_step != WaitBits'(STEP_WAIT - 1)) since_step <= since_step + 1'b1;

endmodule
