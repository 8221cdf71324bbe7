// ----------------------------------------------------------------------------
// ctrl_preset_code.sv      VD preset code from the band residual
// ----------------------------------------------------------------------------

module ctrl_preset_code (
  input  logic              clk,
  input  logic              rst_n,
  input  logic signed [7:0] residual,
  input  logic [7:0]        gain,
  output logic [3:0]        vd_code
);

  localparam logic [15:0] HALF      = 16'd32;
  localparam logic [9:0]  LEVEL_MAX = 10'd7;

  logic        below;
  logic [7:0]  magnitude;
  logic [15:0] product;
  logic [9:0]  rounded;
  logic [2:0]  level;
  logic [3:0]  code_next;

  // |residual| times gain, over 64, rounded half away from zero
  assign below     = residual[7];
  assign magnitude = below ? 8'(-residual) : residual;
  assign product   = {8'd0, magnitude} * {8'd0, gain};
  assign rounded   = 10'((product + HALF) >> 6);
  assign level     = (rounded > LEVEL_MAX) ? 3'd7 : rounded[2:0];

  // A count above the target means the oscillator is fast, so VD goes down.
  assign code_next = below ? {1'b0, level} : 4'(-{1'b0, level});

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)
      vd_code <= 4'd0;
    else
      vd_code <= code_next;
  end

endmodule
