// =============================================================================
// ctrl_regs.sv    RATIO, BAND, TRIM and STATUS registers
// =============================================================================

module ctrl_regs (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       bus_we,
  input  logic [1:0] bus_addr,
  input  logic [7:0] bus_wdata,
  output logic [7:0] bus_rdata,

  // ---- state shown on reads ------------------------------------------------------
  input  logic [3:0] band,
  input  logic [3:0] trim,
  input  logic       lock,
  input  logic       calibrating,
  input  logic       failed,

  // ---- to the sequencer ----------------------------------------------------------
  output logic [4:0] ratio,
  output logic       ratio_written,   // one cycle, on an accepted RATIO write
  output logic       band_hold,
  output logic [3:0] band_written,
  output logic       trim_hold,
  output logic [3:0] trim_written
);

  localparam logic [1:0] ADDR_RATIO  = 2'd0;
  localparam logic [1:0] ADDR_BAND   = 2'd1;
  localparam logic [1:0] ADDR_TRIM   = 2'd2;
  localparam logic [1:0] ADDR_STATUS = 2'd3;

  logic refused;
  logic ratio_ok;

  assign ratio_ok = bus_wdata >= 8'd16 && bus_wdata <= 8'd20;

  // ---- writes --------------------------------------------------------------------
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      ratio         <= 5'd16;
      ratio_written <= 1'b0;
      refused       <= 1'b0;
      band_hold     <= 1'b0;
      band_written  <= 4'd0;
      trim_hold     <= 1'b0;
      trim_written  <= 4'd0;
    end else begin
      ratio_written <= 1'b0;
      if (bus_we)
        case (bus_addr)
          ADDR_RATIO:
            if (ratio_ok) begin
              ratio         <= bus_wdata[4:0];
              ratio_written <= 1'b1;
              refused       <= 1'b0;
            end else
              refused       <= 1'b1;
          ADDR_BAND: {band_hold, band_written} <= {bus_wdata[7], bus_wdata[3:0]};
          ADDR_TRIM: {trim_hold, trim_written} <= {bus_wdata[7], bus_wdata[3:0]};
          default: ;
        endcase
    end

  // ---- reads ---------------------------------------------------------------------
  always_comb
    case (bus_addr)
      ADDR_RATIO:  bus_rdata = {3'd0, ratio};
      ADDR_BAND:   bus_rdata = {band_hold, 3'd0, band};
      ADDR_TRIM:   bus_rdata = {trim_hold, 3'd0, trim};
      ADDR_STATUS: bus_rdata = {4'd0, refused, failed, calibrating, lock};
      default:     bus_rdata = 8'd0;
    endcase

endmodule
