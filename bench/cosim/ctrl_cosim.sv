// ----------------------------------------------------------------------------
// ctrl_cosim.sv      Controller for the loop decks, manual band
// ----------------------------------------------------------------------------
`timescale 1ps / 1ps

module ctrl_cosim (
  input  logic clk100,
  input  logic rst_n,
  input  logic fb_clk,
  input  logic cmp_hi,
  input  logic cmp_lo,
  input  logic code0,
  input  logic code1,
  input  logic code2,
  output logic b0_n,
  output logic b1_n,
  output logic b2,
  output logic inphase_n,
  output logic cp_en,
  output logic preset_n,
  output logic div_rst_n,
  output logic strobe,
  output logic pfd_rst_n,
  output logic lock,
  output logic vd0,
  output logic vd1,
  output logic vd2,
  output logic vd3
);

  // Every port is one bit, because the d_cosim bridge maps the vectors of
  // the instance line onto the ports in the order they are declared here.
  // Outputs that reset high leave inverted, and the deck's bridges invert
  // them back, so that the operating point holds the reset levels.

  logic       rst_sync_n;
  logic [2:0] step;
  logic [3:0] reg_addr;
  logic [7:0] reg_wdata;
  logic       reg_we;
  logic [7:0] reg_rdata;
  logic [2:0] band;
  logic       b0;
  logic       b1;
  logic       inphase;
  logic       preset;
  logic       pfd_rst;
  logic       lol;
  logic       drift_hi;
  logic       drift_lo;
  logic       cal_done;
  logic       cal_fail;

  // --------------------------------------------------------------------------
  // Register writes after reset
  // --------------------------------------------------------------------------
  // The sequencer is stopped first, so that it starts again from the idle
  // state with every register in place. CTRL = 0x09 is enable and manual,
  // with band steps off, so the band stays at the deck's code. A manual start
  // waits STARTUP alone, so SETTLE keeps its reset value.
  ctrl_reset_sync reset_bus (
    .clk        (clk100),
    .rst_n      (rst_n),
    .rst_sync_n (rst_sync_n)
  );

  always_ff @(posedge clk100 or negedge rst_sync_n) begin
    if (!rst_sync_n)
      step <= 3'd0;
    else if (step != 3'd5)
      step <= step + 3'd1;
  end

  always_comb begin
    reg_we    = 1'b1;
    reg_addr  = 4'd0;
    reg_wdata = 8'h00;
    case (step)
      3'd0: begin reg_addr = 4'd0; reg_wdata = 8'h00;                       end
      3'd1: begin reg_addr = 4'd1; reg_wdata = {5'd0, code2, code1, code0}; end
      3'd2: begin reg_addr = 4'd8; reg_wdata = 8'h02;                       end
      3'd3: begin reg_addr = 4'd7; reg_wdata = 8'h01;                       end
      3'd4: begin reg_addr = 4'd0; reg_wdata = 8'h09;                       end
      default: reg_we = 1'b0;
    endcase
  end

  // --------------------------------------------------------------------------
  // Controller
  // --------------------------------------------------------------------------
  // The settle unit is 2 clk periods in place of 64, so the divider reset
  // takes 20 ns and STARTUP = 2 waits 40 ns before closure.
  amidrift_ctrl #(
    .SETTLE_SHIFT (1)
  ) ctrl (
    .clk       (clk100),
    .rst_n     (rst_n),
    .fb_clk    (fb_clk),
    .cmp_hi    (cmp_hi),
    .cmp_lo    (cmp_lo),
    .reg_addr  (reg_addr),
    .reg_wdata (reg_wdata),
    .reg_we    (reg_we),
    .reg_rdata (reg_rdata),
    .band      (band),
    .inphase   (inphase),
    .cp_en     (cp_en),
    .preset    (preset),
    .vd_code   ({vd3, vd2, vd1, vd0}),
    .div_rst_n (div_rst_n),
    .strobe    (strobe),
    .pfd_rst   (pfd_rst),
    .lock      (lock),
    .lol       (lol),
    .drift_hi  (drift_hi),
    .drift_lo  (drift_lo),
    .cal_done  (cal_done),
    .cal_fail  (cal_fail)
  );

  assign {b2, b1, b0} = band;
  assign b0_n      = !b0;
  assign b1_n      = !b1;
  assign inphase_n = !inphase;
  assign preset_n  = !preset;
  assign pfd_rst_n = !pfd_rst;

endmodule
