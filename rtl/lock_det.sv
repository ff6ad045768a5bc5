// Lock and loss-of-lock detection from 32-cycle div counts and the pfd's wide flag.
module lock_det #(
  parameter int WINDOW     = 32,    // clk_ref cycles
  parameter int EXACT      = 32,    // div edges in a window
  parameter int EXACT_RUNS = 4,     // windows
  parameter int QUIET      = 256,   // cycles of wide low
  parameter int WIDE_LOSS  = 8      // cycles of wide high
) (
  input  logic       clk,
  input  logic       rst_n,         // also asserted by the reference watchdog
  input  logic       enable,
  input  logic [9:0] edges,         // 500 MHz edges, for the count only
  input  logic [7:0] div_edges,
  input  logic       wide,          // synchronised
  output logic       locked,
  output logic       loss,          // one cycle
  output logic [9:0] count,         // 4 windows, 128 cycles
  output logic       count_valid
);

  logic [4:0] timer;
  logic [1:0] window_index;
  logic       started;
  logic [9:0] long_start_edges;
  logic [7:0] start_div, window_count, window_error;
  logic [2:0] exact_run;
  logic       off_last, high_last;
  logic [8:0] low_run;
  logic [3:0] high_run;
  logic       window_end, exact, high, lock_now, loss_now;

  // A misread boundary moves one window up and the next one down, so loss needs two windows off
  // on the same side.
  assign window_count = div_edges - start_div;
  assign window_error = window_count - 8'(EXACT);
  assign window_end   = started && timer == 5'(WINDOW - 1);
  assign exact        = window_error == '0;
  assign high         = !exact && !window_error[7];

  always_comb begin
    lock_now = exact_run == 3'(EXACT_RUNS) && low_run == 9'(QUIET);
    loss_now = (window_end && !exact && off_last && high == high_last) || high_run == 4'(WIDE_LOSS);
  end

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      timer            <= '0;
      window_index     <= '0;
      started          <= 1'b0;
      start_div        <= '0;
      long_start_edges <= '0;
      exact_run        <= '0;
      off_last         <= 1'b0;
      high_last        <= 1'b0;
      low_run          <= '0;
      high_run         <= '0;
      locked           <= 1'b0;
      loss             <= 1'b0;
      count            <= '0;
      count_valid      <= 1'b0;
    end else if (!enable) begin
      timer        <= '0;
      window_index <= '0;
      started      <= 1'b0;
      exact_run    <= '0;
      off_last     <= 1'b0;
      low_run      <= '0;
      high_run     <= '0;
      locked       <= 1'b0;
      loss         <= 1'b0;
      count_valid  <= 1'b0;
    end else begin
      loss        <= 1'b0;
      count_valid <= 1'b0;

      // WINDOWS
      if (!started) begin
        started          <= 1'b1;
        start_div        <= div_edges;
        long_start_edges <= edges;
      end else begin
        timer <= timer + 5'd1;
      end

      if (window_end) begin
        start_div    <= div_edges;
        window_index <= window_index + 2'd1;
        off_last     <= !exact;
        high_last    <= high;
        if (!exact)
          exact_run <= '0;
        else if (exact_run != 3'(EXACT_RUNS))
          exact_run <= exact_run + 3'd1;
        if (window_index == 2'd3) begin
          long_start_edges <= edges;
          count            <= edges - long_start_edges;
          count_valid      <= 1'b1;
        end
      end

      // WIDE RUNS
      if (wide) begin
        low_run <= '0;
        if (high_run != 4'(WIDE_LOSS))
          high_run <= high_run + 4'd1;
      end else begin
        high_run <= '0;
        if (low_run != 9'(QUIET))
          low_run <= low_run + 9'd1;
      end

      // LOCK STATE
      if (locked && loss_now) begin
        locked <= 1'b0;
        loss   <= 1'b1;
      end else if (lock_now) begin
        locked <= 1'b1;
      end
    end

endmodule
