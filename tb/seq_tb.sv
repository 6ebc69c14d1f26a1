// =============================================================================
// seq_tb.sv    Sequencer against an open-loop ring, dead tap cases
// =============================================================================

`timescale 1ps / 1fs

module seq_tb;

  import bobriq_pkg::*;
  import calib_rules_pkg::*;

  logic       clk_ref = 1'b0, clk_div = 1'b0, clk_tap = 1'b0;
  logic       rst_n = 1'b0;
  logic       bus_we = 1'b0;
  logic [1:0] bus_addr = 2'd3;
  logic [7:0] bus_wdata = 8'd0;
  logic [7:0] bus_rdata;
  logic [3:0] band, trim, ratio_p;
  logic       preset_en, cp_en, lock;
  logic [5:0] preset_code;

  bobriq_ctrl dut (.*);

  // ---- open-loop ring --------------------------------------------------------------
  // 8.4 GHz at band 0, 7.5 % a band slower, 0.5 of f per volt about 0.35 V.
  // With the pump on the control voltage stays at mid, so nothing locks.
  bit  ring_on = 1'b1;
  real vctrl, ring_hz;

  always @* begin
    vctrl   = preset_en ? 0.7 * preset_code / 64.0 : 0.35;
    ring_hz = 8.4e9 * (0.925 ** band) * (1.0 + 0.5 * (vctrl - 0.35));
  end

  always #2000 clk_ref = ~clk_ref;

  // Until the first reference edge resets the logic the band is unknown, and
  // the ring waits rather than toggle in zero time.
  initial forever begin
    wait (ring_on);
    if (ring_hz > 1.0e8) #(4.0e12 / ring_hz) clk_tap = ~clk_tap;
    else                 #100;
  end

  initial forever begin
    wait (ring_on);
    if (ring_hz > 1.0e8) #((16 + ratio_p) * 0.5e12 / ring_hz) clk_div = ~clk_div;
    else                 #100;
  end

  // ---- bus -------------------------------------------------------------------------
  task automatic write(input logic [1:0] address, input logic [7:0] data);
    @(negedge clk_ref);
    {bus_we, bus_addr, bus_wdata} = {1'b1, address, data};
    @(negedge clk_ref);
    {bus_we, bus_addr} = {1'b0, 2'd3};
  endtask

  int failures = 0;

  task automatic expect_true(input bit condition, input string what);
    $display("  %s %s", condition ? "pass" : "FAIL", what);
    if (!condition) failures++;
  endtask

  task automatic restart(input bit ring);
    rst_n   = 1'b0;
    ring_on = ring;
    repeat (4) @(posedge clk_ref);
    @(negedge clk_ref) rst_n = 1'b1;
    write(2'd0, 8'd18);
  endtask

  // cycles until the pump turns on or calibration fails, with the preset
  // outputs of each cycle
  int preset_on[$];
  int preset_value[$];

  task automatic calibrate(output int cycles);
    cycles = 0;
    preset_on.delete();
    preset_value.delete();
    while (!cp_en && !bus_rdata[2] && cycles < 2000) begin
      @(posedge clk_ref);
      #1;
      preset_on.push_back(preset_en);
      preset_value.push_back(preset_code);
      cycles++;
    end
  endtask

  // The last count's preset holds until the predicted code, which lasts
  // exactly PRESET_CYCLES, and the pump turns on as the preset opens.
  task automatic check_final_preset(input int ratio);
    int last = preset_on.size() - 1;
    int code = preset_rule(line_error(ratio, dut.sequencer.count_sum), dut.sequencer.difference);
    int held = 0;
    for (int k = last - 1; k >= 0 && preset_on[k] && preset_value[k] == code; k--)
      held++;
    expect_true(!preset_on[last] && preset_value[last] == 0 && cp_en, "preset open at code 0 as the pump turns on");
    expect_true(held == PRESET_CYCLES, $sformatf("code %0d held %0d cycles", code, held));
    expect_true(last - held - 1 >= 0 && preset_value[last - held - 1] == PRESET_HIGH,
                $sformatf("high point's code %0d before it", preset_value[last - held - 1]));
    expect_true(trim == trim_rule(dut.sequencer.difference, ratio),
                $sformatf("trim %0d from a difference of %0d", trim, dut.sequencer.difference));
  endtask

  // ---- cases -----------------------------------------------------------------------
  int cycles;

  initial begin
    $display("case open_loop_search");
    restart(1'b1);
    calibrate(cycles);
    expect_true(cp_en, $sformatf("pump on after %0d cycles", cycles));
    expect_true(band == 4'd8, $sformatf("band %0d for 4.5 GHz", band));
    expect_true(ratio_p == 4'd2, "ratio 18 on the divider");
    check_final_preset(18);

    $display("case silent_tap");
    restart(1'b0);
    calibrate(cycles);
    expect_true(bus_rdata[2] && !cp_en, $sformatf("calibration failed after %0d cycles", cycles));
    expect_true(!bus_rdata[1], "calibrating clear");

    $display("case tap_stops_in_a_window");
    restart(1'b1);
    repeat (40) @(posedge clk_ref);
    ring_on = 1'b0;
    calibrate(cycles);
    expect_true(bus_rdata[2] && !cp_en, $sformatf("calibration failed %0d cycles after the stop", cycles));
    expect_true(!bus_rdata[1], "calibrating clear");

    $display("seq_failures = %0d", failures);
    $finish;
  end

endmodule
