// Oscillator band search by counting 500 MHz edges over 128 reference cycles.
module band_search #(
  parameter int TARGET    = 512,   // 4.000 GHz
  parameter int CAL_LIMIT = 8,     // counts from TARGET
  parameter int WINDOW    = 128,   // clk_ref cycles
  parameter int GAP       = 16     // clk_ref cycles after a band change
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       start,          // one cycle
  input  logic       enable,         // low ends a search at once
  input  logic       override,       // use override_band, no search
  input  logic [3:0] override_band,
  input  logic [9:0] edges,
  output logic [3:0] band,
  output logic       busy,
  output logic       done,           // a search has finished since the last start
  output logic       finish,         // one cycle at the end of a search
  output logic       fail,
  output logic [9:0] count,
  output logic       count_valid
);

  typedef enum logic [1:0] {IDLE, SETTLE, MEASURE, DECIDE} state_t;

  state_t     state;
  logic [7:0] timer;
  logic [9:0] start_edges, window_count;
  logic [3:0] result;        // successive-approximation register
  logic [1:0] bit_index;     // bit under trial
  logic       last_trial;    // code 0, measured when every binary trial was slow
  logic       skip_search;
  logic       fast;

  // nearest counts on either side of TARGET
  logic       above_valid, below_valid;
  logic [3:0] above_band, below_band;
  logic [9:0] above_count, below_count;

  logic [9:0] above_error, below_error, pick_error;
  logic       pick_above;

  assign window_count = edges - start_edges;
  assign fast         = window_count >= 10'(TARGET);

  // NEARER NEIGHBOUR
  always_comb begin
    above_error = above_count - 10'(TARGET);
    below_error = 10'(TARGET) - below_count;
    if (above_valid && below_valid)
      pick_above = above_error <= below_error;
    else
      pick_above = above_valid;
    pick_error = pick_above ? above_error : below_error;
  end

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      state       <= IDLE;
      band        <= 4'd0;
      busy        <= 1'b0;
      done        <= 1'b0;
      finish      <= 1'b0;
      fail        <= 1'b0;
      count       <= '0;
      count_valid <= 1'b0;
      timer       <= '0;
      start_edges <= '0;
      result      <= '0;
      bit_index   <= '0;
      last_trial  <= 1'b0;
      skip_search <= 1'b0;
      above_valid <= 1'b0;
      below_valid <= 1'b0;
      above_band  <= '0;
      below_band  <= '0;
      above_count <= '0;
      below_count <= '0;
    end else begin
      finish      <= 1'b0;
      count_valid <= 1'b0;

      if (start) begin
        state       <= SETTLE;
        timer       <= '0;
        busy        <= 1'b1;
        done        <= 1'b0;
        fail        <= 1'b0;
        result      <= '0;
        bit_index   <= 2'd3;
        last_trial  <= 1'b0;
        skip_search <= override;
        above_valid <= 1'b0;
        below_valid <= 1'b0;
        band        <= override ? override_band : 4'b1000;
      end else if (!enable && state != IDLE) begin
        state <= IDLE;
        busy  <= 1'b0;
      end else if (override && state != SETTLE) begin
        // Override: follow BAND; a search in progress ends after one settling gap.
        band <= override_band;
        if (state != IDLE) begin
          state       <= SETTLE;
          timer       <= '0;
          skip_search <= 1'b1;
        end
      end else begin
        case (state)
          IDLE: ;

          SETTLE: begin
            timer <= timer + 8'd1;
            if (override) begin
              band        <= override_band;
              skip_search <= 1'b1;
            end
            if (timer == 8'(GAP - 1)) begin
              timer <= '0;
              if (skip_search || override) begin
                state  <= IDLE;
                busy   <= 1'b0;
                done   <= 1'b1;
                finish <= 1'b1;
              end else begin
                state       <= MEASURE;
                start_edges <= edges;
              end
            end
          end

          MEASURE: begin
            timer <= timer + 8'd1;
            if (timer == 8'(WINDOW - 1)) begin
              timer       <= '0;
              count       <= window_count;
              count_valid <= 1'b1;

              // TRACK NEAREST ON EACH SIDE
              if (fast) begin
                if (!above_valid || window_count < above_count) begin
                  above_valid <= 1'b1;
                  above_count <= window_count;
                  above_band  <= band;
                end
              end else if (!below_valid || window_count > below_count) begin
                below_valid <= 1'b1;
                below_count <= window_count;
                below_band  <= band;
              end

              // NEXT TRIAL
              // Code 0 is the highest frequency: a fast count keeps the bit under trial.
              state <= SETTLE;
              if (last_trial) begin
                state <= DECIDE;
              end else if (bit_index != 2'd0) begin
                bit_index <= bit_index - 2'd1;
                if (fast) begin
                  result <= band;
                  band   <= band | (4'b0001 << (bit_index - 2'd1));
                end else begin
                  band   <= result | (4'b0001 << (bit_index - 2'd1));
                end
              end else if (!fast && result == 4'd0 && !above_valid) begin
                last_trial <= 1'b1;
                band       <= 4'd0;
              end else begin
                state <= DECIDE;
              end
            end
          end

          DECIDE: begin
            state  <= IDLE;
            band   <= pick_above ? above_band : below_band;
            fail   <= pick_error > 10'(CAL_LIMIT);
            busy   <= 1'b0;
            done   <= 1'b1;
            finish <= 1'b1;
          end

          default: state <= IDLE;
        endcase
      end
    end

endmodule
