// ----------------------------------------------------------------------------
// amidrift_ctrl.sv      Controller of the PLL
// ----------------------------------------------------------------------------

module amidrift_ctrl #(
  parameter int SETTLE_SHIFT = 6
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       fb_clk,
  input  logic       cmp_hi,
  input  logic       cmp_lo,

  // register bus
  input  logic [3:0] reg_addr,
  input  logic [7:0] reg_wdata,
  input  logic       reg_we,
  output logic [7:0] reg_rdata,

  // loop controls
  output logic [2:0] band,
  output logic       inphase,
  output logic       cp_en,
  output logic       preset,
  output logic [3:0] vd_code,
  output logic       div_rst_n,
  output logic       strobe,
  output logic       pfd_rst,

  // status
  output logic       lock,
  output logic       lol,
  output logic       drift_hi,
  output logic       drift_lo,
  output logic       cal_done,
  output logic       cal_fail
);

  logic        rst_clk_n;
  logic        rst_fb_n;
  logic [3:0]  fb_gray;
  logic [3:0]  delta;

  logic        enable;
  logic        inphase_req;
  logic        step_en;
  logic        manual;
  logic [2:0]  band_manual;
  logic [7:0]  settle;
  logic [7:0]  lockwin;
  logic [7:0]  startup;
  logic [7:0]  preset_gain;
  logic [3:0]  state;
  logic [11:0] count;

  logic        search_start;
  logic        counting;
  logic        count_last;
  logic        search_done;
  logic [2:0]  best_code;
  logic        reachable;
  logic [7:0]  best_residual;
  logic        loop_run;
  logic        lock_hold;
  logic        qualified;
  logic        slip;
  logic        drift_active;
  logic        drift_clear;
  logic        persist_hi;
  logic        persist_lo;

  // --------------------------------------------------------------------------
  // Resets, one synchroniser a domain
  // --------------------------------------------------------------------------
  ctrl_reset_sync reset_clk (
    .clk        (clk),
    .rst_n      (rst_n),
    .rst_sync_n (rst_clk_n)
  );

  ctrl_reset_sync reset_fb (
    .clk        (fb_clk),
    .rst_n      (rst_n),
    .rst_sync_n (rst_fb_n)
  );

  // --------------------------------------------------------------------------
  // Feedback count
  // --------------------------------------------------------------------------
  ctrl_fb_counter fb_counter (
    .fb_clk (fb_clk),
    .rst_n  (rst_fb_n),
    .gray   (fb_gray)
  );

  ctrl_gray_sync gray_sync (
    .clk   (clk),
    .rst_n (rst_clk_n),
    .gray  (fb_gray),
    .delta (delta)
  );

  // --------------------------------------------------------------------------
  // Registers
  // --------------------------------------------------------------------------
  ctrl_regs regs (
    .clk         (clk),
    .rst_n       (rst_clk_n),
    .reg_addr    (reg_addr),
    .reg_wdata   (reg_wdata),
    .reg_we      (reg_we),
    .reg_rdata   (reg_rdata),
    .enable      (enable),
    .inphase_req (inphase_req),
    .step_en     (step_en),
    .manual      (manual),
    .band_manual (band_manual),
    .settle      (settle),
    .lockwin     (lockwin),
    .startup     (startup),
    .preset_gain (preset_gain),
    .band        (band),
    .status      ({cp_en, inphase, cal_fail, cal_done, drift_lo, drift_hi, lol, lock}),
    .state       (state),
    .count       (count),
    .residual    (best_residual)
  );

  // --------------------------------------------------------------------------
  // Sequencer and its helpers
  // --------------------------------------------------------------------------
  ctrl_sequencer #(
    .SETTLE_SHIFT (SETTLE_SHIFT)
  ) sequencer (
    .clk          (clk),
    .rst_n        (rst_clk_n),
    .enable       (enable),
    .inphase_req  (inphase_req),
    .step_en      (step_en),
    .manual       (manual),
    .band_manual  (band_manual),
    .settle       (settle),
    .startup      (startup),
    .best_code    (best_code),
    .reachable    (reachable),
    .search_start (search_start),
    .counting     (counting),
    .count_last   (count_last),
    .search_done  (search_done),
    .qualified    (qualified),
    .slip         (slip),
    .loop_run     (loop_run),
    .lock_hold    (lock_hold),
    .drift_hi     (drift_hi),
    .drift_lo     (drift_lo),
    .persist_hi   (persist_hi),
    .persist_lo   (persist_lo),
    .drift_active (drift_active),
    .drift_clear  (drift_clear),
    .band         (band),
    .inphase      (inphase),
    .cp_en        (cp_en),
    .preset       (preset),
    .div_rst_n    (div_rst_n),
    .pfd_rst      (pfd_rst),
    .lock         (lock),
    .lol          (lol),
    .cal_done     (cal_done),
    .cal_fail     (cal_fail),
    .state        (state)
  );

  ctrl_band_search band_search (
    .clk           (clk),
    .rst_n         (rst_clk_n),
    .start         (search_start),
    .counting      (counting),
    .last          (count_last),
    .decide        (search_done),
    .forget        (drift_clear || (state == 4'd0)),
    .code          (band),
    .delta         (delta),
    .count         (count),
    .best_code     (best_code),
    .reachable     (reachable),
    .best_residual (best_residual)
  );

  // --------------------------------------------------------------------------
  // VD preset
  // --------------------------------------------------------------------------
  ctrl_preset_code preset_code (
    .clk      (clk),
    .rst_n    (rst_clk_n),
    .residual (best_residual),
    .gain     (preset_gain),
    .vd_code  (vd_code)
  );

  ctrl_lock_detect lock_detect (
    .clk       (clk),
    .rst_n     (rst_clk_n),
    .run       (loop_run),
    .hold      (lock_hold),
    .delta     (delta),
    .lockwin   (lockwin),
    .qualified (qualified),
    .slip      (slip)
  );

  ctrl_drift_monitor drift_monitor (
    .clk        (clk),
    .rst_n      (rst_clk_n),
    .cmp_hi     (cmp_hi),
    .cmp_lo     (cmp_lo),
    .active     (drift_active),
    .clear      (drift_clear),
    .strobe     (strobe),
    .drift_hi   (drift_hi),
    .drift_lo   (drift_lo),
    .persist_hi (persist_hi),
    .persist_lo (persist_lo)
  );

endmodule
