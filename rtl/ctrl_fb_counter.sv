// ----------------------------------------------------------------------------
// ctrl_fb_counter.sv      Gray-coded feedback edge counter
// ----------------------------------------------------------------------------

module ctrl_fb_counter (
  input  logic       fb_clk,
  input  logic       rst_n,
  output logic [3:0] gray
);

  logic [3:0] count;
  logic [3:0] count_next;

  assign count_next = count + 4'd1;

  // The Gray word is a register of its own, so the clk domain never samples
  // the output of a gate.
  always_ff @(posedge fb_clk or negedge rst_n) begin
    if (!rst_n) begin
      count <= 4'd0;
      gray  <= 4'd0;
    end else begin
      count <= count_next;
      gray  <= count_next ^ (count_next >> 1);
    end
  end

endmodule
