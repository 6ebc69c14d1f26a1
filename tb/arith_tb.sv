// =============================================================================
// arith_tb.sv    Serial trim, preset code and scaling against their rules
// =============================================================================

`timescale 1ns / 1ps

module arith_tb;

  import calib_rules_pkg::*;

  logic clk = 1'b0, rst_n = 1'b0;

  always #2 clk = ~clk;

  int failures = 0;
  int checks   = 0;

  task automatic expect_equal(input longint got, input longint want, input string what);
    checks++;
    if (got != want) begin
      failures++;
      if (failures <= 20) $display("  FAIL %s: %0d, expected %0d", what, got, want);
    end
  endtask

  // ---- trim ------------------------------------------------------------------------
  logic        trim_start = 1'b0;
  logic [10:0] trim_difference = '0;
  logic [4:0]  trim_ratio = 5'd16;
  logic [3:0]  trim;
  logic        trim_ready;

  trim_calc trim_unit (
    .clk(clk), .rst_n(rst_n), .start(trim_start), .difference(trim_difference), .ratio(trim_ratio),
    .trim(trim), .ready(trim_ready)
  );

  task automatic check_trim(input int difference, input int ratio);
    @(negedge clk);
    trim_difference = 11'(difference);
    trim_ratio      = 5'(ratio);
    trim_start      = 1'b1;
    @(negedge clk);
    trim_start = 1'b0;
    while (!trim_ready) @(negedge clk);
    expect_equal(trim, trim_rule(difference, ratio), $sformatf("trim at d %0d N %0d", difference, ratio));
  endtask

  // ---- preset code -----------------------------------------------------------------
  logic        preset_start = 1'b0;
  logic [11:0] error_size = '0;
  logic        error_negative = 1'b0;
  logic [10:0] preset_difference = '0;
  logic [5:0]  code;
  logic        code_ready;

  preset_calc preset_rule_unit (
    .clk(clk), .rst_n(rst_n), .start(preset_start), .error_size(error_size), .error_negative(error_negative),
    .difference(preset_difference), .code(code), .ready(code_ready)
  );

  // The code must be ready after one cycle a quotient bit, six in all, or
  // after one for a zero error.
  task automatic check_code(input int error, input int difference);
    int cycles = 0;
    @(negedge clk);
    error_size        = 12'(error < 0 ? -error : error);
    error_negative    = error < 0;
    preset_difference = 11'(difference);
    preset_start      = 1'b1;
    @(negedge clk);
    preset_start = 1'b0;
    while (!code_ready && cycles < 20) begin
      @(negedge clk);
      cycles++;
    end
    expect_equal(cycles, error == 0 ? 1 : 6, $sformatf("cycles to the code at e %0d d %0d", error, difference));
    expect_equal(code, preset_rule(error, difference), $sformatf("code at e %0d d %0d", error, difference));
  endtask

  // Both sides of the rounding threshold of every step, 32 |e| = (2q - 1) d,
  // and the largest errors.
  task automatic check_code_thresholds(input int difference);
    for (int step = 1; step <= 19; step++) begin
      int first = ((2 * step - 1) * difference + 31) / 32;
      for (int error = first - 1; error <= first; error++)
        if (error >= 0 && error < 4096) begin
          check_code(error, difference);
          check_code(-error, difference);
        end
    end
    check_code(4095, difference);
    check_code(-4095, difference);
  endtask

  // ---- slope scaling ---------------------------------------------------------------
  logic        prepare = 1'b0, start = 1'b0;
  logic [10:0] difference = '0;
  logic [10:0] middle_sum = '0;
  logic [8:0]  middle_count = '0;
  logic        done;
  logic [10:0] scaled, moved_middle;

  slope_scale scale (
    .clk(clk), .rst_n(rst_n), .prepare(prepare), .start(start),
    .difference(difference), .middle_sum(middle_sum), .middle_count(middle_count),
    .done(done), .scaled(scaled), .moved_middle(moved_middle)
  );

  // round(d k^2 4096 / (100 sum^2)), 2047 at most and for a zero sum
  function automatic longint scaled_of(input longint d, input longint sum, input longint k);
    longint denominator = 100 * sum * sum;
    longint quotient;
    if (denominator == 0) return 2047;
    quotient = (d * k * k * 4096 + denominator / 2) / denominator;
    return quotient > 2047 ? 2047 : quotient;
  endfunction

  // The old band's line is held for the 48 cycles of the new band's settling
  // and counting, then the count arrives for one cycle.
  task automatic check_scale(input int d, input int sum, input int k);
    int cycles = 0;
    @(negedge clk);
    {difference, middle_sum} = {11'(d), 11'(sum)};
    prepare = 1'b1;
    @(negedge clk);
    prepare = 1'b0;
    repeat (47) @(negedge clk);
    middle_count = 9'(k);
    start = 1'b1;
    @(negedge clk);
    start = 1'b0;
    middle_count = 9'(~k);
    while (!done && cycles < 40) begin
      @(negedge clk);
      cycles++;
    end
    expect_equal(cycles, 17, $sformatf("cycles to the scaled difference at d %0d sum %0d k %0d", d, sum, k));
    expect_equal(scaled, scaled_of(d, sum, k), $sformatf("scaled difference at d %0d sum %0d k %0d", d, sum, k));
    expect_equal(moved_middle, (k * 819) >> 8, $sformatf("middle count at k %0d", k));
  endtask

  // ---- cases -----------------------------------------------------------------------
  int seed = 7;
  int limit_differences[5] = '{0, 1, 6, 1023, 2047};
  int limit_sums[5]        = '{0, 1, 600, 2046, 2047};
  int limit_counts[5]      = '{0, 1, 100, 255, 511};

  initial begin
    repeat (3) @(negedge clk);
    rst_n = 1'b1;

    $display("case trim_every_difference");
    for (int ratio = 16; ratio <= 20; ratio++)
      for (int d = 0; d < 2048; d++)
        check_trim(d, ratio);

    $display("case preset_small_differences");
    for (int d = 0; d <= 64; d++)
      for (int error = -(2 * d + 40); error <= 2 * d + 40; error++)
        check_code(error, d);

    $display("case preset_thresholds");
    for (int d = 0; d < 2048; d++)
      check_code_thresholds(d);

    $display("case preset_random");
    void'($urandom(seed));
    repeat (20000)
      check_code(int'($urandom % 8191) - 4095, $urandom % 2048);

    $display("case scale_limits");
    foreach (limit_differences[i])
      foreach (limit_sums[j])
        foreach (limit_counts[m])
          check_scale(limit_differences[i], limit_sums[j], limit_counts[m]);

    $display("case scale_near_lock");
    repeat (3000)
      check_scale(6 + $urandom % 200, 300 + $urandom % 500, 50 + $urandom % 100);

    $display("case scale_random");
    repeat (3000)
      check_scale($urandom % 2048, $urandom % 2048, $urandom % 512);

    $display("arith_checks = %0d", checks);
    $display("arith_failures = %0d", failures);
    $finish;
  end

endmodule
