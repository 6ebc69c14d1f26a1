// =============================================================================
// slope_scale.sv    Two-point difference carried to a moved band
// =============================================================================

module slope_scale (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        start,
  input  logic [10:0] difference,   // 128-cycle difference of the old band
  input  logic [11:0] middle_sum,   // 128-cycle low plus high count, old band
  input  logic [8:0]  middle_count, // 40-cycle count at mid, new band
  output logic        done,
  output logic [10:0] scaled        // difference of the new band
);

  // ---- operands ------------------------------------------------------------------
  // Frequency ratio r = 3.2 * k40 / (sum / 2), so d' = d * 40.96 * k40^2 / sum^2,
  // taken as d * k40^2 * 4096 / (100 * sum^2), rounded.
  localparam int NUM = 44;

  logic [17:0]    count_squared;
  logic [23:0]    sum_squared;
  logic [NUM-1:0] numerator;
  logic [NUM-1:0] denominator;

  assign count_squared = 18'(middle_count) * 18'(middle_count);
  assign sum_squared   = 24'(middle_sum) * 24'(middle_sum);
  assign denominator   = NUM'(sum_squared) * NUM'(100);
  assign numerator     = ((NUM'(difference) * NUM'(count_squared)) << 12) + (denominator >> 1);

  // ---- restoring division, one quotient bit a cycle ------------------------------
  logic [NUM-1:0] remainder;
  logic [NUM-1:0] divisor;        // denominator shifted to the bit being tried
  logic [3:0]     bit_index;
  logic           running;

  assign done = !running && !start;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      running   <= 1'b0;
      remainder <= '0;
      divisor   <= '0;
      bit_index <= '0;
      scaled    <= '0;
    end else if (start) begin
      running   <= 1'b1;
      remainder <= numerator;
      divisor   <= denominator << 10;
      bit_index <= 4'd10;
      scaled    <= '0;
      // quotient saturates at 2047
      if (denominator == '0 || numerator >= (denominator << 11)) begin
        running <= 1'b0;
        scaled  <= '1;
      end
    end else if (running) begin
      if (remainder >= divisor) begin
        remainder         <= remainder - divisor;
        scaled[bit_index] <= 1'b1;
      end
      divisor <= divisor >> 1;
      if (bit_index == 4'd0) running <= 1'b0;
      else                   bit_index <= bit_index - 1'b1;
    end

endmodule
