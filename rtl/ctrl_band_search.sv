// ----------------------------------------------------------------------------
// ctrl_band_search.sv      Band search count, nearest code and its residual
// ----------------------------------------------------------------------------

module ctrl_band_search (
  input  logic              clk,
  input  logic              rst_n,
  input  logic              start,
  input  logic              counting,
  input  logic              last,
  input  logic              decide,
  input  logic              forget,
  input  logic [2:0]        code,
  input  logic [3:0]        delta,
  output logic [11:0]       count,
  output logic [2:0]        best_code,
  output logic              reachable,
  output logic signed [7:0] best_residual
);

  localparam logic [11:0] TARGET       = 12'd2048;
  localparam logic [11:0] RESIDUAL_MAX = 12'd127;

  logic [11:0] window;
  logic [12:0] sum;
  logic [11:0] total;
  logic [11:0] error;
  logic [11:0] best_error;
  logic [11:0] count_min;
  logic [11:0] count_max;
  logic        first;
  logic        best_above;
  logic [6:0]  best_magnitude;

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
      best_above <= 1'b0;
      count_min  <= 12'hfff;
      count_max  <= 12'd0;
    end else if (start) begin
      window     <= 12'd0;
      best_code  <= 3'd0;
      best_error <= 12'hfff;
      best_above <= 1'b0;
      count_min  <= 12'hfff;
      count_max  <= 12'd0;
    end else if (counting && last) begin
      window <= 12'd0;
      count  <= total;

      // strictly less, so a tie keeps the lower code
      if (first || error < best_error) begin
        best_code  <= code;
        best_error <= error;
        best_above <= (total > TARGET);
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

  // --------------------------------------------------------------------------
  // Residual of the chosen code
  // --------------------------------------------------------------------------
  // Loaded only when the search decides, because it sets the preset and every
  // count of the search must be made with the lines at VD = 0. The loop
  // bench's resumed controller writes best_residual directly, so it stays a
  // plain register under this name.
  assign best_magnitude = (best_error > RESIDUAL_MAX) ? 7'd127 : best_error[6:0];

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)
      best_residual <= 8'sd0;
    else if (start || forget)
      best_residual <= 8'sd0;
    else if (decide && reachable)
      best_residual <= best_above ? $signed({1'b0, best_magnitude})
                                  : -$signed({1'b0, best_magnitude});
  end

endmodule
