// Successive-approximation search for the five-bit reference trim.
module ape_sar (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       cmp,   // trial code too high
  output logic [4:0] trim,
  output logic       srch,
  output logic       az,
  output logic       done
);

  // STATE

  logic [6:0] wait_count;   // 128 clocks, 64 us at 2 MHz
  logic [4:0] trial;        // one-hot, bit under test
  logic       compare;      // second clock of a bit

  // SEARCH

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      wait_count <= '0;
      trial      <= 5'b10000;
      compare    <= 1'b0;
      trim       <= 5'b10000;
      srch       <= 1'b0;
      az         <= 1'b0;
      done       <= 1'b0;
    end else if (!srch && !done) begin
      // reference start-up wait
      wait_count <= wait_count + 7'd1;
      if (wait_count == 7'd127) begin
        srch <= 1'b1;
        az   <= 1'b1;
      end
    end else if (srch && !compare) begin
      // end of auto-zero
      compare <= 1'b1;
      az      <= 1'b0;
    end else if (srch) begin
      // decision, then next trial bit
      compare <= 1'b0;
      trial   <= trial >> 1;
      trim    <= (cmp ? trim & ~trial : trim) | (trial >> 1);
      if (trial[0]) begin
        srch <= 1'b0;
        done <= 1'b1;
      end else begin
        az <= 1'b1;
      end
    end
  end

endmodule
