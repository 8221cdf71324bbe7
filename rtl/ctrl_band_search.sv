// ----------------------------------------------------------------------------
// ctrl_band_search.sv      Band search count and nearest-code choice
// ----------------------------------------------------------------------------

module ctrl_band_search (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        start,
  input  logic        counting,
  input  logic        last,
  input  logic [2:0]  code,
  input  logic [3:0]  delta,
  output logic [11:0] count,
  output logic [2:0]  best_code,
  output logic        reachable
);

  localparam logic [11:0] TARGET = 12'd2048;

  logic [11:0] window;
  logic [12:0] sum;
  logic [11:0] total;
  logic [11:0] error;
  logic [11:0] best_error;
  logic [11:0] count_min;
  logic [11:0] count_max;
  logic        first;

  // window count, saturating
  assign sum   = {1'b0, window} + {9'd0, delta};
  assign total = sum[12] ? 12'hfff : sum[11:0];
  assign error = (total >= TARGET) ? total - TARGET : TARGET - total;
  assign first = (code == 3'd0);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      window     <= 12'd0;
      count      <= 12'd0;
      best_code  <= 3'd0;
      best_error <= 12'hfff;
      count_min  <= 12'hfff;
      count_max  <= 12'd0;
    end else if (start) begin
      window     <= 12'd0;
      best_code  <= 3'd0;
      best_error <= 12'hfff;
      count_min  <= 12'hfff;
      count_max  <= 12'd0;
    end else if (counting && last) begin
      window <= 12'd0;
      count  <= total;

      // strictly less, so a tie keeps the lower code
      if (first || error < best_error) begin
        best_code  <= code;
        best_error <= error;
      end
      if (first || total < count_min)
        count_min <= total;
      if (first || total > count_max)
        count_max <= total;
    end else if (counting) begin
      window <= total;
    end
  end

  assign reachable = (count_min <= TARGET) && (TARGET <= count_max);

endmodule
