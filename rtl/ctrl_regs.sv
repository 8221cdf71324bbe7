// ----------------------------------------------------------------------------
// ctrl_regs.sv      Register block of the controller
// ----------------------------------------------------------------------------

module ctrl_regs (
  input  logic        clk,
  input  logic        rst_n,
  input  logic [3:0]  reg_addr,
  input  logic [7:0]  reg_wdata,
  input  logic        reg_we,
  output logic [7:0]  reg_rdata,

  // fields
  output logic        enable,
  output logic        inphase_req,
  output logic        step_en,
  output logic        manual,
  output logic [2:0]  band_manual,
  output logic [7:0]  settle,
  output logic [7:0]  lockwin,
  output logic [7:0]  startup,
  output logic [7:0]  preset_gain,

  // read-only views
  input  logic [2:0]  band,
  input  logic [7:0]  status,
  input  logic [3:0]  state,
  input  logic [11:0] count,
  input  logic [7:0]  residual
);

  // --------------------------------------------------------------------------
  // Addresses
  // --------------------------------------------------------------------------
  localparam logic [3:0] ADDR_CTRL     = 4'd0;
  localparam logic [3:0] ADDR_BAND     = 4'd1;
  localparam logic [3:0] ADDR_STATUS   = 4'd2;
  localparam logic [3:0] ADDR_STATE    = 4'd3;
  localparam logic [3:0] ADDR_COUNT_LO = 4'd4;
  localparam logic [3:0] ADDR_COUNT_HI = 4'd5;
  localparam logic [3:0] ADDR_SETTLE   = 4'd6;
  localparam logic [3:0] ADDR_LOCKWIN  = 4'd7;
  localparam logic [3:0] ADDR_STARTUP  = 4'd8;
  localparam logic [3:0] ADDR_GAIN     = 4'd9;
  localparam logic [3:0] ADDR_RESIDUAL = 4'd10;

  // --------------------------------------------------------------------------
  // Writable registers
  // --------------------------------------------------------------------------
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      enable      <= 1'b1;
      inphase_req <= 1'b0;
      step_en     <= 1'b1;
      manual      <= 1'b0;
      band_manual <= 3'd3;
      settle      <= 8'h10;
      lockwin     <= 8'h10;
      startup     <= 8'h48;
      preset_gain <= 8'h15;
    end else if (reg_we) begin
      case (reg_addr)
        ADDR_CTRL: begin
          enable      <= reg_wdata[0];
          inphase_req <= reg_wdata[1];
          step_en     <= reg_wdata[2];
          manual      <= reg_wdata[3];
        end
        ADDR_BAND:    band_manual <= reg_wdata[2:0];
        ADDR_SETTLE:  settle      <= reg_wdata;
        ADDR_LOCKWIN: lockwin     <= reg_wdata;
        ADDR_STARTUP: startup     <= reg_wdata;
        ADDR_GAIN:    preset_gain <= reg_wdata;
        default: ;
      endcase
    end
  end

  // --------------------------------------------------------------------------
  // Read data
  // --------------------------------------------------------------------------
  logic [7:0] count_lo;
  logic [7:0] count_hi;

  assign count_lo = count[7:0];
  assign count_hi = {4'd0, count[11:8]};

  always_comb begin
    case (reg_addr)
      ADDR_CTRL:     reg_rdata = {4'd0, manual, step_en, inphase_req, enable};
      ADDR_BAND:     reg_rdata = {5'd0, band};
      ADDR_STATUS:   reg_rdata = status;
      ADDR_STATE:    reg_rdata = {4'd0, state};
      ADDR_COUNT_LO: reg_rdata = count_lo;
      ADDR_COUNT_HI: reg_rdata = count_hi;
      ADDR_SETTLE:   reg_rdata = settle;
      ADDR_LOCKWIN:  reg_rdata = lockwin;
      ADDR_STARTUP:  reg_rdata = startup;
      ADDR_GAIN:     reg_rdata = preset_gain;
      ADDR_RESIDUAL: reg_rdata = residual;
      default:       reg_rdata = 8'd0;
    endcase
  end

endmodule
