// =============================================================================
// preset_calc.sv    Preset code at the predicted lock voltage
// =============================================================================

module preset_calc
  import bobriq_pkg::*;
(
  input  logic        clk,
  input  logic        rst_n,
  input  logic        start,            // line valid from this cycle on
  input  logic [11:0] error_size,       // |2T - low - high|
  input  logic        error_negative,   // low + high above 2T
  input  logic [10:0] difference,       // high - low
  output logic [5:0]  code,
  output logic        ready             // code belongs to the present line
);

  // The code is PRESET_MID + q or PRESET_MID - q by the sign of e, with
  // q = round(PRESET_GAIN |e| / d), halves rounded up and held to the clamp.
  // Since q = (m + 1) / 2 with m = floor(2 PRESET_GAIN |e| / d), only m is
  // divided out, one bit a cycle by restoring division. A quotient too large
  // for m sets every bit, which still lands on the clamp. A zero error skips
  // the division, and a zero d with an error gives the clamp. The inputs hold
  // still until the next start.
  localparam int STEP_DOWN     = PRESET_MID - PRESET_MIN;
  localparam int STEP_UP       = PRESET_MAX - PRESET_MID;
  localparam int STEP_MOST     = STEP_DOWN > STEP_UP ? STEP_DOWN : STEP_UP;
  localparam int QUOTIENT_BITS = $clog2(2 * STEP_MOST + 2);
  localparam int INDEX_BITS    = $clog2(QUOTIENT_BITS);
  localparam int ERROR_BITS    = 12 + $clog2(2 * PRESET_GAIN);
  localparam int RESIDUE_BITS  = ERROR_BITS > 11 + QUOTIENT_BITS ? ERROR_BITS : 11 + QUOTIENT_BITS;

  logic [INDEX_BITS-1:0]    bit_index;
  logic [QUOTIENT_BITS-1:0] quotient;
  logic [RESIDUE_BITS-1:0]  residue;
  logic                     running;

  // ---- trial subtraction ---------------------------------------------------------
  logic [RESIDUE_BITS:0] remainder;     // borrow on top

  assign remainder = {1'b0, residue} - ((RESIDUE_BITS+1)'(difference) << bit_index);

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      bit_index <= INDEX_BITS'(QUOTIENT_BITS - 1);
      quotient  <= '0;
      residue   <= '0;
      running   <= 1'b0;
    end else if (start) begin
      bit_index <= INDEX_BITS'(QUOTIENT_BITS - 1);
      quotient  <= '0;
      residue   <= RESIDUE_BITS'(2 * PRESET_GAIN) * RESIDUE_BITS'(error_size);
      running   <= error_size != 0;
    end else if (running) begin
      if (!remainder[RESIDUE_BITS]) begin
        quotient <= quotient | (QUOTIENT_BITS'(1) << bit_index);
        residue  <= remainder[RESIDUE_BITS-1:0];
      end
      if (bit_index == 0)
        running <= 1'b0;
      else
        bit_index <= bit_index - 1'b1;
    end

  // ---- code ----------------------------------------------------------------------
  logic [QUOTIENT_BITS:0] step;
  logic [QUOTIENT_BITS:0] step_limit;
  logic [5:0]             held_step;

  assign step       = ((QUOTIENT_BITS+1)'(quotient) + 1'b1) >> 1;
  assign step_limit = error_negative ? (QUOTIENT_BITS+1)'(STEP_DOWN) : (QUOTIENT_BITS+1)'(STEP_UP);
  assign held_step  = 6'(step > step_limit ? step_limit : step);

  assign ready = !running && !start;
  assign code  = error_negative ? 6'(PRESET_MID) - held_step : 6'(PRESET_MID) + held_step;

endmodule
