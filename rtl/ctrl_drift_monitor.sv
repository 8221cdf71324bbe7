// ----------------------------------------------------------------------------
// ctrl_drift_monitor.sv      Comparator strobe and drift flags
// ----------------------------------------------------------------------------

module ctrl_drift_monitor (
  input  logic clk,
  input  logic rst_n,
  input  logic cmp_hi,
  input  logic cmp_lo,
  input  logic active,
  input  logic clear,
  output logic strobe,
  output logic drift_hi,
  output logic drift_lo,
  output logic persist_hi,
  output logic persist_lo
);

  localparam logic [5:0] SAMPLE = 6'd32;

  logic [5:0] phase;
  logic [1:0] hi_sync;
  logic [1:0] lo_sync;
  logic [3:0] hi_count;
  logic [3:0] lo_count;
  logic [3:0] hi_next;
  logic [3:0] lo_next;
  logic       sample;
  logic       hi_seen;
  logic       lo_seen;
  logic       hi_full;
  logic       lo_full;

  assign sample  = (phase == SAMPLE);
  assign hi_seen = hi_sync[1];
  assign lo_seen = lo_sync[1];
  assign hi_full = hi_count[3];
  assign lo_full = lo_count[3];

  // strobe, one clk period in 64
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      phase  <= 6'd0;
      strobe <= 1'b0;
    end else begin
      phase  <= phase + 6'd1;
      strobe <= (phase == 6'd63);
    end
  end

  // The comparators hold their decision from half a clk period after the
  // strobe, so the synchronised value is read half-way to the next strobe.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      hi_sync <= 2'b00;
      lo_sync <= 2'b00;
    end else begin
      hi_sync <= {hi_sync[0], cmp_hi};
      lo_sync <= {lo_sync[0], cmp_lo};
    end
  end

  // consecutive samples, saturating at 8
  always_comb begin
    hi_next = hi_count;
    lo_next = lo_count;
    if (!active || clear) begin
      hi_next = 4'd0;
      lo_next = 4'd0;
    end else if (sample) begin
      hi_next = !hi_seen ? 4'd0 : (hi_full ? hi_count : hi_count + 4'd1);
      lo_next = !lo_seen ? 4'd0 : (lo_full ? lo_count : lo_count + 4'd1);
    end
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      hi_count   <= 4'd0;
      lo_count   <= 4'd0;
      drift_hi   <= 1'b0;
      drift_lo   <= 1'b0;
      persist_hi <= 1'b0;
      persist_lo <= 1'b0;
    end else begin
      hi_count   <= hi_next;
      lo_count   <= lo_next;
      drift_hi   <= (hi_next >= 4'd4);
      drift_lo   <= (lo_next >= 4'd4);
      persist_hi <= (hi_next >= 4'd8);
      persist_lo <= (lo_next >= 4'd8);
    end
  end

endmodule
