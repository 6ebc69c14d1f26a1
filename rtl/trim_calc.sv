// =============================================================================
// trim_calc.sv    Pump trim from the two-point difference
// =============================================================================

module trim_calc
  import bobriq_pkg::*;
(
  input  logic        clk,
  input  logic        rst_n,
  input  logic        start,        // difference or ratio changed on the last edge
  input  logic [10:0] difference,   // 128-cycle counts, 0.75 less 0.25 vdd
  input  logic [4:0]  ratio,        // N
  output logic [3:0]  trim,
  output logic        ready         // trim belongs to the present inputs
);

  // The ideal pump code is x = TRIM_NUMERATOR N / (TRIM_DENOMINATOR d), and
  // the trim is round(x) - PUMP_BASE clamped to 0..15. Code c passes when
  // round(x) >= c + PUMP_BASE, that is (2c + 2 PUMP_BASE - 1) d <= limit(N),
  // with no rounding error since the left side is an integer. The largest
  // passing code is found bit by bit over four cycles. The product of the
  // bits kept so far is carried from cycle to cycle, so each bit costs one
  // addition. The inputs hold still until the next start.
  localparam int START_FACTOR = 2 * PUMP_BASE - 1;
  localparam int LIMIT_BITS   = $clog2(trim_limit(RATIO_MAX) + 1);
  localparam int START_BITS   = 11 + $clog2(START_FACTOR + 1);
  localparam int WIDEST       = START_BITS > LIMIT_BITS + 1 ? START_BITS : LIMIT_BITS + 1;
  localparam int TRIAL_BITS   = WIDEST > 16 ? WIDEST : 16;

  logic [1:0]            bit_index;
  logic [LIMIT_BITS:0]   product;            // top bit set: beyond every limit
  logic                  running;

  // ---- limit of N ----------------------------------------------------------------
  // RATIO takes 16 to 20 only.
  logic [LIMIT_BITS-1:0] limit;

  always_comb
    case (ratio)
      5'd16:   limit = LIMIT_BITS'(trim_limit(16));
      5'd17:   limit = LIMIT_BITS'(trim_limit(17));
      5'd18:   limit = LIMIT_BITS'(trim_limit(18));
      5'd19:   limit = LIMIT_BITS'(trim_limit(19));
      default: limit = LIMIT_BITS'(trim_limit(20));
    endcase

  // ---- trial bit -----------------------------------------------------------------
  logic [TRIAL_BITS-1:0] trial;
  logic [TRIAL_BITS-1:0] start_product;
  logic                  passes;

  assign trial         = TRIAL_BITS'(product) + (TRIAL_BITS'(difference) << (3'(bit_index) + 3'd1));
  assign passes        = !product[LIMIT_BITS] && trial <= TRIAL_BITS'(limit);
  assign start_product = TRIAL_BITS'(START_FACTOR) * TRIAL_BITS'(difference);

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
      product   <= (start_product >> LIMIT_BITS) != 0 ? (LIMIT_BITS+1)'(1) << LIMIT_BITS
                                                      : start_product[LIMIT_BITS:0];
      running   <= 1'b1;
    end else if (running) begin
      if (passes) begin
        trim    <= trim | (4'd1 << bit_index);
        product <= trial[LIMIT_BITS:0];
      end
      if (bit_index == 2'd0)
        running <= 1'b0;
      else
        bit_index <= bit_index - 1'b1;
    end

endmodule
