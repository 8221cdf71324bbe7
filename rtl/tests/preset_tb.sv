// ----------------------------------------------------------------------------
// preset_tb.sv      VD preset code arithmetic, Icarus testbench
// ----------------------------------------------------------------------------
`timescale 1ps / 1ps

module preset_tb;

  localparam logic [3:0] ADDR_CTRL     = 4'd0;
  localparam logic [3:0] ADDR_GAIN     = 4'd9;
  localparam logic [3:0] ADDR_RESIDUAL = 4'd10;

  logic       clk       = 1'b0;
  logic       rst_n     = 1'b0;
  logic       fb_clk    = 1'b0;
  logic       cmp_hi    = 1'b0;
  logic       cmp_lo    = 1'b0;
  logic [3:0] reg_addr  = 4'd0;
  logic [7:0] reg_wdata = 8'd0;
  logic       reg_we    = 1'b0;

  wire  [7:0] reg_rdata;
  wire  [2:0] band;
  wire        inphase;
  wire        cp_en;
  wire        preset;
  wire  [3:0] vd_code;
  wire        div_rst_n;
  wire        strobe;
  wire        pfd_rst;
  wire        lock;
  wire        lol;
  wire        drift_hi;
  wire        drift_lo;
  wire        cal_done;
  wire        cal_fail;

  int cases  = 0;
  int errors = 0;

  amidrift_ctrl dut (.*);

  always #5000 clk = ~clk;

  task automatic write_register(input logic [3:0] address, input logic [7:0] data);
    @(negedge clk);
    reg_addr  = address;
    reg_wdata = data;
    reg_we    = 1'b1;
    @(negedge clk);
    reg_we    = 1'b0;
  endtask

  task automatic read_register(input logic [3:0] address, output logic [7:0] data);
    @(negedge clk);
    reg_addr = address;
    #100 data = reg_rdata;
  endtask

  // The residual is placed as the loop bench's resumed controller places it.
  task automatic expect_code(input int residual, input int gain, input int code);
    logic [7:0] gain_read;
    logic [7:0] residual_read;
    int         seen;

    write_register(ADDR_GAIN, 8'(gain));
    @(negedge clk);
    dut.band_search.best_residual = 8'(residual);
    repeat (2) @(posedge clk);
    read_register(ADDR_GAIN, gain_read);
    read_register(ADDR_RESIDUAL, residual_read);

    seen = $signed(vd_code);
    cases++;
    if ($isunknown(vd_code) || seen != code || gain_read != 8'(gain)
        || residual_read != 8'(residual)) begin
      errors++;
      $display("r %0d G %0d: k %0d, expected %0d (GAIN reads %0d, RESIDUAL reads %0d)",
               residual, gain, seen, code, gain_read, $signed(residual_read));
    end
  endtask

  // --------------------------------------------------------------------------
  // Cases, k worked out by hand as -r G / 64
  // --------------------------------------------------------------------------
  logic [7:0] gain_reset;

  initial begin
    #21700 rst_n = 1'b1;
    repeat (4) @(posedge clk);

    // manual start, so no search touches the residual, and the sequencer
    // waits in SETTLE through every case
    write_register(ADDR_CTRL, 8'h09);
    repeat (2) @(posedge clk);
    read_register(ADDR_GAIN, gain_reset);
    $display("preset_gain_reset = %0d", gain_reset);
    $display("preset_vd_code_reset = %0d", $signed(vd_code));
    if (gain_reset !== 8'd21 || vd_code !== 4'd0)
      errors++;

    // reset gain: 21 / 64 a count
    expect_code(  0, 21,  0);
    expect_code(  1, 21,  0);  // -0.33
    expect_code( -1, 21,  0);  // +0.33
    expect_code(  3, 21, -1);  // -0.98
    expect_code( -3, 21,  1);  // +0.98
    expect_code( 17, 21, -6);  // -5.58
    expect_code(-19, 21,  6);  // +6.23
    expect_code( 40, 21, -7);  // -13.1, limited
    expect_code(-40, 21,  7);  // +13.1, limited

    // half a level a count, exact halves round away from zero
    expect_code(  1, 32, -1);  // -0.5
    expect_code( -1, 32,  1);  // +0.5
    expect_code(  3, 32, -2);  // -1.5
    expect_code( -3, 32,  2);  // +1.5
    expect_code(  9, 32, -5);  // -4.5
    expect_code(-13, 32,  7);  // +6.5

    // small gain, so +40 is not limited
    expect_code(  3, 10,  0);  // -0.47
    expect_code( 17, 10, -3);  // -2.66
    expect_code(-19, 10,  3);  // +2.97
    expect_code( 40, 10, -6);  // -6.25

    // no preset, and the ends of both registers
    expect_code( 17,   0,  0);
    expect_code( 127, 255, -7);
    expect_code(-128, 255,  7);

    // an idle sequencer clears the residual
    write_register(ADDR_CTRL, 8'h00);
    repeat (4) @(posedge clk);
    read_register(ADDR_RESIDUAL, gain_reset);
    cases++;
    if (gain_reset !== 8'd0 || vd_code !== 4'd0) begin
      errors++;
      $display("idle: RESIDUAL reads %0d, k %0d, expected 0", $signed(gain_reset), $signed(vd_code));
    end

    $display("preset_cases = %0d", cases);
    $display("preset_errors = %0d", errors);
    if (errors != 0)
      $fatal(1, "wrong VD preset code");
    $finish;
  end

endmodule
