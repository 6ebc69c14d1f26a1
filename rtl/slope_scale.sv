// =============================================================================
// slope_scale.sv    Two-point difference carried to a moved band
// =============================================================================

module slope_scale (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        prepare,      // old band's line held from this cycle
  input  logic        start,        // middle_count valid this cycle
  input  logic [10:0] difference,   // 128-cycle difference of the old band
  input  logic [10:0] middle_sum,   // 128-cycle low plus high count, old band
  input  logic [8:0]  middle_count, // 40-cycle count at mid, new band
  output logic        done,
  output logic [10:0] scaled,       // difference of the new band
  output logic [10:0] moved_middle  // 128-cycle count at mid, new band
);

  // Frequency ratio r = 3.2 * k40 / (sum / 2), so d' = d * 40.96 * k40^2 / sum^2,
  // rounded and saturated at 2047. It is taken as the quotient of 1024 d k40^2
  // by m = 25 sum^2, rounded up when twice the residue reaches m, which gives
  // the same result as (d k40^2 4096 + 50 sum^2) / (100 sum^2).
  //
  // Every product is formed one bit a cycle, most significant bit first, on a
  // single residue kept below m and a quotient beside it. The old band's
  // part (m, then 1024 d as quotient and residue of m) is ready 37 cycles
  // after prepare, inside the new band's settling and counting. The two
  // passes over k40 end 17 cycles after start. The old band's operands are
  // read bit by bit from the inputs, which hold still meanwhile. k40 is taken
  // into a register at start, so the tap count reaches no wide logic.
  localparam int WIDTH = 27;                   // 25 * 2047^2 < 2^27
  localparam logic [4:0] TWENTY_FIVE = 5'd25;

  typedef enum logic [2:0] {IDLE, FACTOR, SQUARE, DIVIDE, READY, FIRST_PASS, SECOND_PASS, FINISHED} mode_t;

  mode_t            mode;
  logic [4:0]       step;
  logic [WIDTH-1:0] modulus, residue, multiplicand;
  logic [11:0]      quotient;       // 2048 stands for every larger value
  logic [11:0]      quotient_step;
  logic [8:0]       count;

  // ---- one bit of a product ------------------------------------------------------
  // residue and quotient take 2 * value + bit * (quotient_step * m + multiplicand)
  logic             reduce, operand_bit;
  logic [WIDTH:0]   doubled, first, second;
  logic [WIDTH+1:0] first_less, second_less;   // borrow on top
  logic             first_over, second_over;
  logic [12:0]      quotient_sum;
  logic [WIDTH-1:0] residue_next;
  logic [11:0]      quotient_next;
  logic [20:0]      dividend;

  assign reduce   = mode == DIVIDE || mode == READY || mode == FIRST_PASS || mode == SECOND_PASS || mode == FINISHED;
  assign dividend = {difference, 10'd0};

  always_comb
    case (mode)
      FACTOR:  operand_bit = TWENTY_FIVE[step[2:0]];
      SQUARE:  operand_bit = middle_sum[step[3:0]];
      DIVIDE:  operand_bit = dividend[step];
      default: operand_bit = count[step[3:0]];
    endcase

  assign doubled     = {residue, 1'b0};
  assign first_less  = {1'b0, doubled} - (WIDTH+2)'(modulus);
  assign first_over  = reduce && !first_less[WIDTH+1];
  assign first       = first_over ? first_less[WIDTH:0] : doubled;
  assign second      = first + (operand_bit ? (WIDTH+1)'(multiplicand) : '0);
  assign second_less = {1'b0, second} - (WIDTH+2)'(modulus);
  assign second_over = reduce && !second_less[WIDTH+1];

  assign residue_next  = second_over ? second_less[WIDTH-1:0] : second[WIDTH-1:0];
  assign quotient_sum  = {quotient, 1'b0} + (operand_bit ? 13'(quotient_step) : 13'd0)
                       + 13'(first_over) + 13'(second_over);
  assign quotient_next = (quotient[11] || quotient_sum[12:11] != 0) ? 12'd2048 : quotient_sum[11:0];

  // ---- sequence ------------------------------------------------------------------
  logic last_step;

  assign last_step = step == 0;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      mode <= IDLE;
      step <= '0;
    end else if (prepare) begin
      mode <= FACTOR;
      step <= 5'd4;
    end else
      case (mode)
        FACTOR, SQUARE, DIVIDE, FIRST_PASS, SECOND_PASS: begin
          step <= step - 1'b1;
          if (last_step)
            case (mode)
              FACTOR:     {mode, step} <= {SQUARE, 5'd10};
              SQUARE:     {mode, step} <= {DIVIDE, 5'd20};
              DIVIDE:     mode <= READY;
              FIRST_PASS: {mode, step} <= {SECOND_PASS, 5'd7};
              default:    mode <= FINISHED;
            endcase
        end

        READY:
          if (start) begin
            mode <= FIRST_PASS;
            step <= 5'd8;
          end

        default: ;
      endcase

  // ---- datapath ------------------------------------------------------------------
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      modulus       <= '0;
      residue       <= '0;
      multiplicand  <= '0;
      quotient      <= '0;
      quotient_step <= '0;
      count         <= '0;
    end else if (prepare) begin
      residue       <= '0;
      multiplicand  <= WIDTH'(middle_sum);
      quotient      <= '0;
      quotient_step <= '0;
    end else
      case (mode)

        // ---- 25 sum, then m = 25 sum * sum ----
        FACTOR, SQUARE:
          if (!last_step)
            residue <= residue_next;
          else begin
            residue <= '0;
            if (mode == FACTOR)
              multiplicand <= residue_next;
            else begin
              modulus      <= residue_next;
              multiplicand <= WIDTH'(1);
            end
          end

        // ---- 1024 d as quotient and residue of m ----
        DIVIDE:
          if (!last_step) begin
            residue  <= residue_next;
            quotient <= quotient_next;
          end else begin
            residue       <= '0;
            quotient      <= '0;
            multiplicand  <= residue_next;
            quotient_step <= quotient_next;
          end

        // ---- first pass, 1024 d k40 ----
        READY:
          if (start) count <= middle_count;

        // The last bit of the first pass and the top bit of the second share
        // a cycle: the second pass starts from nothing, so its first bit only
        // copies the first pass's result or clears it.
        FIRST_PASS:
          if (!last_step) begin
            residue  <= residue_next;
            quotient <= quotient_next;
          end else begin
            multiplicand  <= residue_next;
            quotient_step <= quotient_next;
            residue       <= count[8] ? residue_next : '0;
            quotient      <= count[8] ? quotient_next : '0;
          end

        // ---- second pass, 1024 d k40^2 ----
        SECOND_PASS: begin
          residue  <= residue_next;
          quotient <= quotient_next;
        end

        default: ;
      endcase

  // ---- 128-cycle count at mid ----------------------------------------------------
  // 3.2 as 819 / 256, and 819 = 3 * 273
  logic [10:0] tripled;
  logic [18:0] middle_product;

  assign tripled        = (11'(count) << 1) + 11'(count);
  assign middle_product = (19'(tripled) << 8) + (19'(tripled) << 4) + 19'(tripled);

  // ---- rounding ------------------------------------------------------------------
  // In FINISHED the doubled residue against m is the half-way test. A zero
  // sum leaves m at zero, and the result saturates.
  logic [11:0] rounded;

  assign rounded      = quotient + 12'(first_over);
  assign done         = mode == FINISHED;
  assign scaled       = (middle_sum == 0 || rounded[11]) ? 11'h7ff : rounded[10:0];
  assign moved_middle = middle_product[18:8];

endmodule
