// Prints the sixteen lanes' words after one reset, a line a ck1 cycle, for bhalane.lane_streams
module lane_streams_tb;

  logic         ck1 = 1'b0, reset = 1'b1, long_pattern = 1'b0;
  logic [255:0] words;
  int           count, long;

  lane_generators lanes (.ck1, .reset, .long_pattern, .words);

  always #500 ck1 = ~ck1;

  initial begin
    if (!$value$plusargs("words=%d", count) || !$value$plusargs("long=%d", long)) begin
      $display("lane_streams_tb: +words=N and +long=0|1 are needed");
      $finish(0);
    end
    long_pattern = (long != 0);
    repeat (3) @(posedge ck1);
    #300 reset = 1'b0;
    repeat (count) begin
      @(posedge ck1);
      #300 $display("word %h", words);
    end
    $display("end %0d", count);
    $finish(0);
  end

endmodule
