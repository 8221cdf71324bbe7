// ----------------------------------------------------------------------------
// ctrl_gray_sync.sv      Feedback count hand-over to the clk domain
// ----------------------------------------------------------------------------

module ctrl_gray_sync (
  input  logic       clk,
  input  logic       rst_n,
  input  logic [3:0] gray,
  output logic [3:0] delta
);

  logic [3:0] meta;
  logic [3:0] sync;
  logic [3:0] binary;
  logic [3:0] last;

  // two-stage synchroniser
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      meta <= 4'd0;
      sync <= 4'd0;
      last <= 4'd0;
    end else begin
      meta <= gray;
      sync <= meta;
      last <= binary;
    end
  end

  // Gray to binary
  assign binary = {sync[3],
                   ^sync[3:2],
                   ^sync[3:1],
                   ^sync[3:0]};

  // Feedback edges in the last clk period. At most three arrive at the
  // highest band, so the 4-bit wrap is never reached.
  assign delta = binary - last;

endmodule
