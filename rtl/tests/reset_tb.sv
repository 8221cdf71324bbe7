// ----------------------------------------------------------------------------
// reset_tb.sv      Unknown outputs after reset, Icarus testbench
// ----------------------------------------------------------------------------
`timescale 1ps / 1ps

module reset_tb;

  localparam int CYCLES = 24000;

  logic       clk       = 1'b0;
  logic       rst_n     = 1'b1;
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

  int unknowns = 0;
  int checks   = 0;
  bit released = 1'b0;

  amidrift_ctrl dut (.*);

  // clocks: 100 MHz, and the feedback at 200 MHz off the clk edges
  always #5000 clk = ~clk;

  initial begin
    #1300;
    forever #2500 fb_clk = ~fb_clk;
  end

  // every register address in turn
  always @(negedge clk)
    reg_addr <= reg_addr + 4'd1;

  task automatic check(input string name, input logic [7:0] value);
    checks++;
    if ($isunknown(value)) begin
      unknowns++;
      if (unknowns <= 10)
        $display("unknown %s = %b at %0t ps", name, value, $time);
    end
  endtask

  // outputs 100 ps after each clk edge
  always @(clk) begin
    if (released) begin
      #100;
      check("reg_rdata", reg_rdata);
      check("band",      {5'd0, band});
      check("inphase",   {7'd0, inphase});
      check("cp_en",     {7'd0, cp_en});
      check("preset",    {7'd0, preset});
      check("vd_code",   {4'd0, vd_code});
      check("div_rst_n", {7'd0, div_rst_n});
      check("strobe",    {7'd0, strobe});
      check("pfd_rst",   {7'd0, pfd_rst});
      check("lock",      {7'd0, lock});
      check("lol",       {7'd0, lol});
      check("drift_hi",  {7'd0, drift_hi});
      check("drift_lo",  {7'd0, drift_lo});
      check("cal_done",  {7'd0, cal_done});
      check("cal_fail",  {7'd0, cal_fail});
    end
  end

  // Every closure releases the divider on the same clk edge, after holding
  // it in reset for the period before.
  logic pfd_rst_seen   = 1'b1;
  logic div_rst_n_seen = 1'b0;
  int   closures       = 0;
  int   misaligned     = 0;

  always @(posedge clk) begin
    if (released) begin
      #100;
      if (pfd_rst_seen && !pfd_rst) begin
        closures++;
        if (div_rst_n_seen || !div_rst_n)
          misaligned++;
      end
      pfd_rst_seen   = pfd_rst;
      div_rst_n_seen = div_rst_n;
    end
  end

  // reset off the clk edges, then the run
  logic [3:0] vd_code_reset;

  initial begin
    #21700 rst_n = 1'b0;
    #50300 vd_code_reset = vd_code;
    rst_n    = 1'b1;
    released = 1'b1;
    repeat (CYCLES) @(posedge clk);
    $display("reset_checks = %0d", checks);
    $display("reset_final_state = %0d", dut.state);
    $display("reset_lock = %0d", lock);
    $display("reset_unknowns = %0d", unknowns);
    $display("reset_closures = %0d", closures);
    $display("reset_closures_misaligned = %0d", misaligned);
    $display("reset_vd_code = %0d", vd_code_reset);
    if (unknowns != 0)
      $fatal(1, "unknown outputs after reset");
    if (vd_code_reset !== 4'd0)
      $fatal(1, "vd_code is not 0 in reset");
    if (closures == 0 || misaligned != 0)
      $fatal(1, "closure without the divider held the period before");
    $finish;
  end

endmodule
