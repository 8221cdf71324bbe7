// ----------------------------------------------------------------------------
// ctrl_lock_detect.sv      Running count difference and lock windows
// ----------------------------------------------------------------------------

module ctrl_lock_detect (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       run,
  input  logic       hold,
  input  logic [3:0] delta,
  input  logic [7:0] lockwin,
  output logic       qualified,
  output logic       slip
);

  logic signed [5:0] difference;
  logic signed [5:0] difference_next;
  logic              outside;
  logic [10:0]       timer;
  logic [10:0]       timer_last;
  logic [7:0]        windows_len;
  logic [1:0]        windows;

  // Two reference periods per clk period, so the reference count adds 2.
  assign difference_next = difference + $signed({2'b00, delta}) - 6'sd2;
  assign outside = (difference_next >= 6'sd2) || (difference_next <= -6'sd2);
  assign slip    = run && hold && outside;

  // A window of 0 is taken as 1.
  assign windows_len = (lockwin == 8'd0) ? 8'd1 : lockwin;
  assign timer_last  = {windows_len, 3'b000} - 11'd1;

  assign qualified = run && !hold && !outside && (timer == timer_last)
                     && (windows == 2'd3);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      difference <= 6'sd0;
      timer      <= 11'd0;
      windows    <= 2'd0;
    end else if (!run) begin
      difference <= 6'sd0;
      timer      <= 11'd0;
      windows    <= 2'd0;
    end else if (hold) begin
      difference <= difference_next;
      timer      <= 11'd0;
    end else if (outside) begin
      difference <= 6'sd0;
      timer      <= 11'd0;
      windows    <= 2'd0;
    end else begin
      difference <= difference_next;
      if (timer == timer_last) begin
        timer   <= 11'd0;
        windows <= windows + 2'd1;
      end else begin
        timer <= timer + 11'd1;
      end
    end
  end

endmodule
