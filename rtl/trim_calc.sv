// =============================================================================
// trim_calc.sv    Pump trim from the two-point difference
// =============================================================================

module trim_calc (
  input  logic        clk,
  input  logic        rst_n,
  input  logic [10:0] difference,   // 128-cycle counts, 0.75 less 0.25 vdd
  input  logic [4:0]  ratio,        // N
  output logic [3:0]  trim,
  output logic        ready         // trim belongs to the present inputs
);

  // The ideal pump code is x = 0.95 * 18.33 * N / d, and round(x) >= c holds
  // when 2 * 17.4135 * N >= (2c - 1) * d. Scaled by 32, the left side is
  // 1114 * N (0.04 % low). The trim is round(x) - 4 clamped to 0..15, found
  // bit by bit over four cycles, so no divider is needed.
  logic [10:0] held_difference;
  logic [4:0]  held_ratio;
  logic [1:0]  bit_index;
  logic [3:0]  partial;
  logic        running;

  logic [3:0]  guess;
  logic [15:0] scaled_ratio;
  logic [21:0] scaled_difference;
  logic        passes;

  assign guess             = partial | (4'd1 << bit_index);
  assign scaled_ratio      = 16'(held_ratio) * 16'd1114;
  assign scaled_difference = 22'({held_difference, 5'd0}) * (22'(guess) * 22'd2 + 22'd7);
  assign passes            = 22'(scaled_ratio) >= scaled_difference;

  assign ready = !running && held_difference == difference && held_ratio == ratio;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      held_difference <= '0;
      held_ratio      <= 5'd16;
      bit_index       <= 2'd3;
      partial         <= '0;
      running         <= 1'b1;
      trim            <= '0;
    end else if (held_difference != difference || held_ratio != ratio) begin
      held_difference <= difference;
      held_ratio      <= ratio;
      bit_index       <= 2'd3;
      partial         <= '0;
      running         <= 1'b1;
    end else if (running) begin
      if (passes) partial <= guess;
      if (bit_index == 2'd0) begin
        running <= 1'b0;
        trim    <= passes ? guess : partial;
      end else
        bit_index <= bit_index - 1'b1;
    end

endmodule
