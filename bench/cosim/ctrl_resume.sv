// ----------------------------------------------------------------------------
// ctrl_resume.sv      Controller resumed just before loop closure
// ----------------------------------------------------------------------------
`timescale 1ps / 1ps

module ctrl_resume #(
  parameter int BAND       = 3,
  parameter int CLOSE_EDGE = 3,
  parameter int SETTLE     = 2,
  parameter int LOCKWIN    = 1,
  parameter int LOCKED     = 0,
  parameter int RESIDUAL   = 0,
  parameter int VD_MASK    = 0
) (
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

  // Ports as in ctrl_cosim, so that bench/decks/ctrl.sp takes either build.
  // The deck's rst_n and code inputs are not used here.

  localparam int          SETTLE_SHIFT = 6;
  localparam logic [3:0]  STATE_SETTLE = 4'd1;
  localparam logic [3:0]  STATE_LOCKED = 4'd8;
  localparam logic [13:0] SETTLE_END   = (14'(SETTLE) << SETTLE_SHIFT) - 14'd1;
  localparam logic [13:0] TIMER_START  = SETTLE_END - 14'(CLOSE_EDGE - 2);

  logic       start_n;
  logic [7:0] reg_rdata;
  logic [2:0] band;
  logic [3:0] vd_code;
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
  // Start from the settled state (DR-24)
  // --------------------------------------------------------------------------
  // The controller is reset, then placed where a manual start would be just
  // before closure: registers written (manual band, SETTLE and STARTUP,
  // LOCKWIN, CTRL = 0x09), both reset synchronisers released, and the
  // sequencer in SETTLE with its timer CLOSE_EDGE - 1 clk edges short of the
  // end. The sequencer then leaves SETTLE for ALIGN by itself on rising
  // clk100 edge CLOSE_EDGE - 1, which resets the divider, and enters ACQUIRE
  // on edge CLOSE_EDGE, which releases the divider, pfd_rst and preset and
  // turns the pumps on in in-phase mode. The divider reset is already
  // released in that part of SETTLE, so its register is set to match. The
  // band search's residual is the count that a search would have left for
  // the bench's oscillator, so the lines are preset from it. Every other
  // register keeps its reset value, which is the value it holds in SETTLE.
  initial begin
    start_n = 1'b1;
    #1 start_n = 1'b0;
    #1 start_n = 1'b1;

    ctrl.regs.enable       = 1'b1;
    ctrl.regs.inphase_req  = 1'b0;
    ctrl.regs.step_en      = 1'b0;
    ctrl.regs.manual       = 1'b1;
    ctrl.regs.band_manual  = 3'(BAND);
    ctrl.regs.settle       = 8'(SETTLE);
    ctrl.regs.startup      = LOCKED ? 8'hff : 8'(SETTLE);
    ctrl.regs.lockwin      = 8'(LOCKWIN);

    ctrl.reset_clk.stage      = 1'b1;
    ctrl.reset_clk.rst_sync_n = 1'b1;
    ctrl.reset_fb.stage       = 1'b1;
    ctrl.reset_fb.rst_sync_n  = 1'b1;

    ctrl.sequencer.state     = STATE_SETTLE;
    ctrl.sequencer.timer     = LOCKED ? 14'd0 : TIMER_START;
    ctrl.sequencer.band      = 3'(BAND);
    ctrl.sequencer.div_rst_n = 1'b1;

    ctrl.band_search.best_residual = 8'(RESIDUAL);
  end

  // --------------------------------------------------------------------------
  // Resumed in lock
  // --------------------------------------------------------------------------
  // With LOCKED set, SETTLE's timer never runs out. One nanosecond after
  // rising clk100 edge CLOSE_EDGE - 1 the sequencer is placed in LOCKED in
  // differential mode, with the lock detector's windows full and its count
  // difference cleared. The mux select then moves on the falling edge, and
  // edge CLOSE_EDGE releases pfd_rst and preset and turns the pumps on, as
  // if the loop had been locked all along. The delay keeps the placement
  // clear of the sequencer's own updates on the edge.
  initial begin
    if (LOCKED != 0) begin
      repeat (CLOSE_EDGE - 1) @(posedge clk100);
      #1000;
      ctrl.sequencer.state          = STATE_LOCKED;
      ctrl.sequencer.timer          = 14'd0;
      ctrl.sequencer.target         = 1'b0;
      ctrl.lock_detect.windows      = 2'd3;
      ctrl.lock_detect.timer        = 11'd0;
      ctrl.lock_detect.difference   = 6'sd0;
    end
  end

  // --------------------------------------------------------------------------
  // Controller, with the product's settle unit
  // --------------------------------------------------------------------------
  amidrift_ctrl #(
    .SETTLE_SHIFT (SETTLE_SHIFT)
  ) ctrl (
    .clk       (clk100),
    .rst_n     (start_n),
    .fb_clk    (fb_clk),
    .cmp_hi    (cmp_hi),
    .cmp_lo    (cmp_lo),
    .reg_addr  (4'd0),
    .reg_wdata (8'h00),
    .reg_we    (1'b0),
    .reg_rdata (reg_rdata),
    .band      (band),
    .inphase   (inphase),
    .cp_en     (cp_en),
    .preset    (preset),
    .vd_code   (vd_code),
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

  // Each code bit leaves exclusive-ored with its level in the deck's
  // operating point, as bench/decks/ctrl.sp expects.
  assign {vd3, vd2, vd1, vd0} = vd_code ^ 4'(VD_MASK);

endmodule
