// =============================================================================
// lock_detect.sv    Alternation check of the halved feedback clock
// =============================================================================

module lock_detect #(
  parameter int RUN = 64
) (
  input  logic clk_ref,
  input  logic rst_ref_n,
  input  logic clk_div,
  input  logic rst_div_n,
  input  logic monitor,      // count alternations while high
  output logic locked,       // RUN alternations in a row
  output logic repeated      // a sample equal to the one before, while monitored
);

  // ---- halved feedback clock -----------------------------------------------------
  logic half;

  always_ff @(posedge clk_div or negedge rst_div_n)
    if (!rst_div_n) half <= 1'b0;
    else            half <= ~half;

  // ---- falling-edge sampler ------------------------------------------------------
  // In lock the feedback edge sits near the rising reference edge, so the
  // falling edge samples half a cycle clear of it. The second flop resolves
  // metastability during a slip.
  logic sample_meta, sample;

  always_ff @(negedge clk_ref or negedge rst_ref_n)
    if (!rst_ref_n) {sample, sample_meta} <= 2'b00;
    else            {sample, sample_meta} <= {sample_meta, half};

  // ---- run of alternations -------------------------------------------------------
  logic                   previous;
  logic [$clog2(RUN):0]   run;

  always_ff @(posedge clk_ref or negedge rst_ref_n)
    if (!rst_ref_n) previous <= 1'b0;
    else            previous <= sample;

  assign repeated = monitor && (sample == previous);
  assign locked   = (run == RUN[$clog2(RUN):0]);

  always_ff @(posedge clk_ref or negedge rst_ref_n)
    if (!rst_ref_n)              run <= '0;
    else if (!monitor || repeated) run <= '0;
    else if (!locked)            run <= run + 1'b1;

endmodule
