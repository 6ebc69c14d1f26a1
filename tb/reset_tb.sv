// =============================================================================
// reset_tb.sv    Unknown outputs of bobriq_ctrl after reset
// =============================================================================

`timescale 1ps / 1ps

module reset_tb;

  logic       clk_ref = 1'b0, clk_div = 1'b0, clk_tap = 1'b0;
  logic       rst_n = 1'b0;
  logic       bus_we = 1'b0;
  logic [1:0] bus_addr = 2'd0;
  logic [7:0] bus_wdata = 8'd0;
  logic [7:0] bus_rdata;
  logic [3:0] band, trim, ratio_p;
  logic       preset_en, cp_en, lock;
  logic [5:0] preset_code;

  bobriq_ctrl dut (.*);

  // ---- clocks ----------------------------------------------------------------------
  // 250 MHz reference, 4.5 GHz ring: fvco/16 on clk_div and fvco/8 on clk_tap
  always #2000 clk_ref = ~clk_ref;
  always #1778 clk_div = ~clk_div;
  always #889  clk_tap = ~clk_tap;

  // ---- unknown bits ----------------------------------------------------------------
  function automatic int unknowns(input logic [31:0] value, input int width);
    int total = 0;
    for (int i = 0; i < width; i++)
      if ($isunknown(value[i])) total++;
    return total;
  endfunction

  function automatic int output_unknowns();
    return unknowns(32'(band), 4) + unknowns(32'(trim), 4) + unknowns(32'(ratio_p), 4)
         + unknowns(32'(preset_en), 1) + unknowns(32'(preset_code), 6)
         + unknowns(32'(cp_en), 1) + unknowns(32'(lock), 1);
  endfunction

  // every bus address is read while the other inputs stay put
  task automatic count_unknowns(output int total);
    total = output_unknowns();
    for (int address = 0; address < 4; address++) begin
      bus_addr = 2'(address);
      #1;
      total += unknowns(32'(bus_rdata), 8);
      $display("  address %0d reads %b", address, bus_rdata);
    end
    bus_addr = 2'd0;
    $display("  band %b trim %b ratio_p %b preset_en %b preset_code %b cp_en %b lock %b",
             band, trim, ratio_p, preset_en, preset_code, cp_en, lock);
  endtask

  // ---- test ------------------------------------------------------------------------
  int during, after;

  initial begin
    repeat (8) @(posedge clk_ref);
    #1000;
    $display("reset held:");
    count_unknowns(during);

    @(negedge clk_ref) rst_n = 1'b1;
    repeat (8) @(posedge clk_ref);
    #1000;
    $display("8 cycles after release:");
    count_unknowns(after);

    $display("reset_unknowns_held = %0d", during);
    $display("reset_unknowns_released = %0d", after);
    $display("reset_unknowns = %0d", during + after);
    $finish;
  end

endmodule
