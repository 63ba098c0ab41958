`timescale 1ns / 1ps

module sar_reset;

  logic       clk = 1'bx;
  logic       rst_n = 1'bx;
  logic       cmp = 1'bx;
  logic [4:0] trim;
  logic       srch, az, done;
  logic [7:0] unknown = '0;     // output bits seen unknown after release
  int         count = 0;

  ape_sar sar (.*);

  function automatic void look();
    logic [7:0] outputs;
    outputs = {trim, srch, az, done};
    for (int i = 0; i < 8; i++) if ($isunknown(outputs[i])) unknown[i] = 1'b1;
  endfunction

  initial begin
    // every input unknown
    #1000;

    // reset asserted while the clock and the comparator are still unknown
    rst_n = 1'b0;
    repeat (4) begin
      #250 clk = 1'b1;
      #250 clk = 1'bx;
    end

    // release with known inputs, a quarter clock before a rising edge
    #250 clk = 1'b0;
    cmp = 1'b0;
    #125 rst_n = 1'b1;
    look();
    repeat (8) begin
      #125 clk = 1'b1;
      #250 clk = 1'b0;
      cmp = ~cmp;
      look();
      #125;
    end

    foreach (unknown[i]) count += unknown[i];
    $display("unknown_outputs = %0d", count);
    $finish;
  end

endmodule
