`timescale 1ns / 1ps

module sar_bench;

  localparam real PERIOD = 500.0;       // 2 MHz
  localparam real BASE = 0.693;         // DAC at code 0, share of I0
  localparam real GAIN = 0.01975;       // DAC step, share of I0
  localparam real MARGIN = 0.001;       // distance from a code boundary, share of a step
  localparam int  LAST = 31;
  localparam int  WAIT_CLOCKS = 128;
  localparam int  DONE_CLOCK = WAIT_CLOCKS + 2 * 5;
  localparam int  TAIL_CLOCKS = 16;

  real references [3] = '{3.2, 4.0, 5.1};      // untrimmed reference, uA
  real offsets [3] = '{-0.016, 0.0, 0.012};    // comparator offset, uA (-0.4% and +0.3% of 4 uA)

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       cmp;
  logic [4:0] trim;
  logic       srch, az, done;

  real  reference, offset, ibench;
  logic toggle = 1'b0;
  int   rises, failures, searches, unconverged, beyond;

  ape_sar sar (.*);

  always #(PERIOD / 2) clk = ~clk;

  // MODEL

  function automatic real dac(int code);
    return reference * (BASE + GAIN * code);
  endfunction

  function automatic logic too_high(int code);
    return dac(code) - 0.5 * GAIN * reference + offset > ibench;
  endfunction

  function automatic int rounded();
    int code;
    code = $rtoi($floor((ibench - offset) / (GAIN * reference) - BASE / GAIN + 0.5));
    return code < 0 ? 0 : code > LAST ? LAST : code;
  endfunction

  // COMPARATOR
  // While auto-zeroed the output is the inverse of the answer, and while idle it toggles every clock,
  // so that a decision taken on the wrong clock is seen in the code.

  always @(negedge clk) toggle <= ~toggle;

  always @(srch or az or trim or toggle or ibench or reference or offset)
    if (srch && !az) cmp = too_high(trim);
    else if (srch) cmp = !too_high(trim);
    else cmp = toggle;

  always @(posedge done) rises++;

  // ONE SEARCH

  task automatic search(real current, int target, bit outside);
    string problems = "";
    string timing = "";
    int expected, code;
    bit want_srch, want_az, want_done;

    ibench = current;
    expected = rounded();
    if (expected != target)
      problems = {problems, $sformatf(" model rounds to %0d, not %0d;", expected, target)};

    rst_n = 1'b0;
    repeat (2) @(negedge clk);
    rises = 0;
    rst_n = 1'b1;

    // Outputs are read half a clock after each rising edge, counted from the release of reset
    for (int clock = 0; clock <= DONE_CLOCK + TAIL_CLOCKS; clock++) begin
      if (clock > 0) @(negedge clk);
      want_srch = clock >= WAIT_CLOCKS && clock < DONE_CLOCK;
      want_az = want_srch && (clock - WAIT_CLOCKS) % 2 == 0;
      want_done = clock >= DONE_CLOCK;
      if (timing == "" && {srch, az, done} !== {want_srch, want_az, want_done})
        timing = $sformatf(" clock %0d: srch az done %b%b%b, expected %b%b%b;",
                           clock, srch, az, done, want_srch, want_az, want_done);
      if (clock == DONE_CLOCK) code = trim;
      else if (clock > DONE_CLOCK && trim !== code && timing == "")
        timing = $sformatf(" clock %0d: trim moved to %0d after done;", clock, trim);
    end
    problems = {problems, timing};

    if ($isunknown(trim)) problems = {problems, " trim unknown;"};
    else if (trim != expected) problems = {problems, $sformatf(" code %0d, expected %0d;", trim, expected)};
    if (rises != 1) problems = {problems, $sformatf(" done rose %0d times;", rises)};

    // A search that ends at either end of the range has not converged
    if (trim === 5'd0 || trim === 5'd31) unconverged++;
    if (outside && trim !== 5'd0 && trim !== 5'd31)
      problems = {problems, " converged beyond the range;"};
    if (outside) beyond++;

    searches++;
    if (problems != "") begin
      failures++;
      $display("FAIL I0 %.1f uA, offset %0.0f nA, ibench %.5f uA:%s",
               reference, offset * 1e3, current, problems);
    end
  endtask

  // SWEEP

  initial begin
    real step, boundary;
    foreach (references[r]) foreach (offsets[o]) begin
      reference = references[r];
      offset = offsets[o];
      step = GAIN * reference;

      // middle of each code
      for (int code = 0; code <= LAST; code++) search(dac(code) + offset, code, 0);

      // both sides of each boundary
      for (int code = 1; code <= LAST; code++) begin
        boundary = dac(code) - 0.5 * step + offset;
        search(boundary - MARGIN * step, code - 1, 0);
        search(boundary + MARGIN * step, code, 0);
      end

      // beyond either end
      search(0.5 * dac(0), 0, 1);
      search(dac(0) - 2 * step, 0, 1);
      search(dac(LAST) + 2 * step, LAST, 1);
      search(1.5 * dac(LAST), LAST, 1);
    end

    $display("searches %0d, not converged %0d, beyond the range %0d", searches, unconverged, beyond);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
