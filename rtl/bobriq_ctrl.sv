// =============================================================================
// bobriq_ctrl.sv    Calibration and lock logic of the PLL
// =============================================================================

module bobriq_ctrl
  import bobriq_pkg::*;
(
  input  logic       clk_ref,
  input  logic       clk_div,
  input  logic       clk_tap,
  input  logic       rst_n,
  input  logic       bus_we,
  input  logic [1:0] bus_addr,
  input  logic [7:0] bus_wdata,
  output logic [7:0] bus_rdata,
  output logic [3:0] band,
  output logic [3:0] trim,
  output logic [3:0] ratio_p,
  output logic       preset_en,
  output logic [5:0] preset_code,
  output logic       cp_en,
  output logic       lock
);

  // ---- resets ----------------------------------------------------------------------
  // rst_n already leaves reset on a clk_ref edge, so the reference domain uses
  // it as it is and takes bus writes from the first edge after release. The
  // two clocks of the ring get their own synchronised release.
  logic rst_ref_n, rst_tap_n, rst_div_n;

  assign rst_ref_n = rst_n;

  reset_sync tap_reset (.clk(clk_tap), .rst_n(rst_n), .rst_sync_n(rst_tap_n));
  reset_sync div_reset (.clk(clk_div), .rst_n(rst_n), .rst_sync_n(rst_div_n));

  // ---- registers -------------------------------------------------------------------
  logic [4:0] ratio;
  logic       ratio_written;
  logic       band_hold, trim_hold;
  logic [3:0] band_written, trim_written;
  logic       calibrating, failed;

  ctrl_regs regs (
    .clk(clk_ref), .rst_n(rst_ref_n),
    .bus_we(bus_we), .bus_addr(bus_addr), .bus_wdata(bus_wdata), .bus_rdata(bus_rdata),
    .band(band), .trim(trim), .lock(lock), .calibrating(calibrating), .failed(failed),
    .ratio(ratio), .ratio_written(ratio_written),
    .band_hold(band_hold), .band_written(band_written),
    .trim_hold(trim_hold), .trim_written(trim_written)
  );

  // ---- clock crossings -------------------------------------------------------------
  logic        window, busy;
  logic [9:0]  count;
  logic        monitor, locked, repeated;

  tap_counter counter (
    .clk_ref(clk_ref), .rst_ref_n(rst_ref_n), .clk_tap(clk_tap), .rst_tap_n(rst_tap_n),
    .window(window), .busy(busy), .count(count)
  );

  lock_detect detector (
    .clk_ref(clk_ref), .rst_ref_n(rst_ref_n), .clk_div(clk_div), .rst_div_n(rst_div_n),
    .monitor(monitor), .locked(locked), .repeated(repeated)
  );

  // ---- sequencer -------------------------------------------------------------------
  logic [3:0] next_band, next_trim, next_ratio_p;
  logic       next_preset_en, next_cp_en, next_lock, next_calibrating, next_failed;
  logic [5:0] next_preset_code;

  calib_seq sequencer (
    .clk(clk_ref), .rst_n(rst_ref_n),
    .ratio(ratio), .ratio_written(ratio_written),
    .band_hold(band_hold), .band_written(band_written),
    .trim_hold(trim_hold), .trim_written(trim_written),
    .window(window), .busy(busy), .count(count),
    .monitor(monitor), .locked(locked), .repeated(repeated),
    .band(next_band), .trim(next_trim), .ratio_p(next_ratio_p),
    .preset_en(next_preset_en), .preset_code(next_preset_code), .cp_en(next_cp_en),
    .lock(next_lock), .calibrating(next_calibrating), .failed(next_failed)
  );

  // ---- output flops ----------------------------------------------------------------
  // Every control that leaves for the analog blocks comes from a flop, so no
  // decode glitch reaches the pump, the preset switches or the divider.
  always_ff @(posedge clk_ref or negedge rst_ref_n)
    if (!rst_ref_n) begin
      band        <= 4'd8;
      trim        <= 4'd0;
      ratio_p     <= 4'd0;
      preset_en   <= 1'b1;
      preset_code <= 6'(PRESET_MID);
      cp_en       <= 1'b0;
      lock        <= 1'b0;
      calibrating <= 1'b1;
      failed      <= 1'b0;
    end else begin
      band        <= next_band;
      trim        <= next_trim;
      ratio_p     <= next_ratio_p;
      preset_en   <= next_preset_en;
      preset_code <= next_preset_code;
      cp_en       <= next_cp_en;
      lock        <= next_lock;
      calibrating <= next_calibrating;
      failed      <= next_failed;
    end

endmodule
