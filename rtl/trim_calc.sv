// =============================================================================
// trim_calc.sv    Pump trim from the two-point difference
// =============================================================================

module trim_calc (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        start,        // difference or ratio changed on the last edge
  input  logic [10:0] difference,   // 128-cycle counts, 0.75 less 0.25 vdd
  input  logic [4:0]  ratio,        // N
  output logic [3:0]  trim,
  output logic        ready         // trim belongs to the present inputs
);

  // The ideal pump code is x = 0.95 * 18.33 * N / d, and round(x) >= c holds
  // when 2 * 17.4135 * N >= (2c - 1) * d. Scaled by 32, the left side is
  // 1114 * N (0.04 % low), so the test is (2c - 1) * d <= floor(1114 N / 32).
  // The trim is round(x) - 4 clamped to 0..15, found bit by bit over four
  // cycles. The product (2 trim + 7) * d of the bits kept so far is carried
  // from cycle to cycle, so each bit costs one addition. The inputs hold
  // still until the next start.
  logic [1:0]  bit_index;
  logic [11:0] product;            // 2048 and above saturate
  logic        running;

  // ---- limit of N ----------------------------------------------------------------
  // RATIO takes 16 to 20 only.
  logic [10:0] limit;

  always_comb
    case (ratio)
      5'd16:   limit = 11'd557;
      5'd17:   limit = 11'd591;
      5'd18:   limit = 11'd626;
      5'd19:   limit = 11'd661;
      default: limit = 11'd696;
    endcase

  // ---- trial bit -----------------------------------------------------------------
  logic [15:0] trial;
  logic        passes;
  logic [13:0] start_product;

  assign trial         = 16'(product) + (16'(difference) << (3'(bit_index) + 3'd1));
  assign passes        = !product[11] && trial <= 16'(limit);
  assign start_product = (14'(difference) << 3) - 14'(difference);

  assign ready = !running && !start;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      bit_index <= 2'd3;
      trim      <= '0;
      product   <= '0;
      running   <= 1'b1;
    end else if (start) begin
      bit_index <= 2'd3;
      trim      <= '0;
      product   <= start_product[13:11] != 0 ? 12'd2048 : start_product[11:0];
      running   <= 1'b1;
    end else if (running) begin
      if (passes) begin
        trim    <= trim | (4'd1 << bit_index);
        product <= trial[11:0];
      end
      if (bit_index == 2'd0)
        running <= 1'b0;
      else
        bit_index <= bit_index - 1'b1;
    end

endmodule
