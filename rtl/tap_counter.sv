// =============================================================================
// tap_counter.sv    Windowed count of clk_tap with handshake
// =============================================================================

module tap_counter #(
  parameter int WIDTH = 10
) (
  input  logic             clk_ref,
  input  logic             rst_ref_n,
  input  logic             clk_tap,
  input  logic             rst_tap_n,
  input  logic             window,     // clk_ref domain, high for the count
  output logic             busy,       // clk_ref domain, counter still active
  output logic [WIDTH-1:0] count       // stable once busy has fallen
);

  // ---- clk_tap domain ----------------------------------------------------------
  // At the 1.5 GHz that clk_tap is timed for, a 128-cycle window reads 768, so
  // ten bits hold every count. The tally stops at all ones.
  logic             window_tap;
  logic             active;
  logic [WIDTH-1:0] tally;

  sync_bit open_sync (.clk(clk_tap), .rst_n(rst_tap_n), .d(window), .q(window_tap));

  always_ff @(posedge clk_tap or negedge rst_tap_n)
    if (!rst_tap_n) begin
      active <= 1'b0;
      tally  <= '0;
    end else begin
      active <= window_tap;
      if (window_tap && !active)
        tally <= {{(WIDTH-1){1'b0}}, 1'b1};
      else if (window_tap && tally != {WIDTH{1'b1}})
        tally <= tally + 1'b1;
    end

  // ---- back to clk_ref ---------------------------------------------------------
  // The tally is read straight across only after the synchronised active flag
  // has fallen, by which time it has not moved for two clk_ref cycles.
  sync_bit busy_sync (.clk(clk_ref), .rst_n(rst_ref_n), .d(active), .q(busy));

  assign count = tally;

endmodule
