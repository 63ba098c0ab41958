// Search logic with one input and one output vector for ngspice's d_cosim.
`timescale 1ns / 1ps

module ape_sar_cosim (
  input  wire [2:0] inputs,   // clk, rst_n, cmp (d_cosim maps its first node to the top bit)
  output wire [7:0] outputs   // trim[4:0], srch, az, done
);

  ape_sar sar (
    .clk   (inputs[2]),
    .rst_n (inputs[1]),
    .cmp   (inputs[0]),
    .trim  (outputs[7:3]),
    .srch  (outputs[2]),
    .az    (outputs[1]),
    .done  (outputs[0])
  );

endmodule
