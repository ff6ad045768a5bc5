// Start-up sequencer: supplies, band search, tracking.
module seq #(
  parameter int BIAS_WAIT     = 32,    // clk_ref cycles from bias_en to vco_en and creg_en
  // clk_ref cycles from the end of the search to lock. The logic bench's slowest acquisition is
  // 351 cycles (2.81 us, typical fit), mostly the 256 quiet cycles that lock needs, so 1024 gives
  // about three times that.
  parameter int ACQUIRE_LIMIT = 1024
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       hold_n,         // reference watchdog, clears cp_en at once
  input  logic       auto_mode,
  input  logic       bias_req,
  input  logic       vco_req,
  input  logic       creg_req,
  input  logic       search_req,     // one cycle
  input  logic [7:0] vddr_wait,      // units of 8 clk_ref cycles
  input  logic       search_finish,  // one cycle
  input  logic       search_fail,
  input  logic       band_given,     // band_ovr: the host's band, no time-out
  input  logic       locked,
  input  logic       loss,           // one cycle
  output logic       bias_en,
  output logic       vco_en,
  output logic       creg_en,
  output logic       div_rst_n,
  output logic       lf_preset,
  output logic       cp_en,
  output logic       vddr_ok,
  output logic       search_start,   // one cycle
  output logic       searching,
  output logic       tracking,
  output logic       lol_flag,
  output logic       acquire_fail    // no lock within ACQUIRE_LIMIT, until the next search
);

  typedef enum logic [2:0] {OFF, BIAS, SUPPLY, SEARCH, TRACK, FAIL} state_t;
  localparam int ACQUIRE_BITS = $clog2(ACQUIRE_LIMIT);

  state_t      state, next;
  logic [10:0] vddr_timer;
  logic [5:0]  bias_timer;
  logic [ACQUIRE_BITS-1:0] acquire_timer;
  logic        supply_ok, running, restart, start_next, acquire_over;

  assign supply_ok    = auto_mode || (bias_req && vco_req && creg_req);
  assign running      = state == SEARCH || state == TRACK || state == FAIL;
  assign vddr_ok      = creg_en && vddr_timer >= {vddr_wait, 3'b000};
  assign acquire_over = acquire_timer == ACQUIRE_BITS'(ACQUIRE_LIMIT - 1);

  // REFERENCE RETURN
  // One cycle after the watchdog's hold releases. Power-on reset makes one too, in OFF, where it
  // is ignored.
  always_ff @(posedge clk or negedge hold_n)
    if (!hold_n)
      restart <= 1'b1;
    else
      restart <= 1'b0;

  // NEXT STATE
  always_comb begin
    next       = state;
    start_next = 1'b0;
    case (state)
      OFF:
        if (auto_mode)
          next = BIAS;
        else if (search_req && supply_ok && vddr_ok)
          next = SEARCH;
      BIAS:
        if (!auto_mode)
          next = OFF;
        else if (bias_timer == 6'(BIAS_WAIT - 1))
          next = SUPPLY;
      SUPPLY:
        if (!auto_mode)
          next = OFF;
        else if (vddr_ok)
          next = SEARCH;
      SEARCH:
        if (search_finish && search_fail)
          next = FAIL;
        else if (search_finish)
          next = TRACK;
      TRACK:
        if (loss)
          next = SEARCH;
        else if (acquire_over && !locked)
          next = FAIL;
      default: ;
    endcase
    if (running) begin
      if (!supply_ok)
        next = OFF;
      else if (restart || search_req)
        next = SEARCH;
    end
    start_next = next == SEARCH && (state != SEARCH || restart || search_req);
  end

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      state        <= OFF;
      bias_timer   <= '0;
      vddr_timer   <= '0;
      bias_en      <= 1'b0;
      vco_en       <= 1'b0;
      creg_en      <= 1'b0;
      div_rst_n    <= 1'b0;
      lf_preset    <= 1'b1;
      search_start <= 1'b0;
      searching    <= 1'b0;
      tracking     <= 1'b0;
      lol_flag     <= 1'b0;
      acquire_fail <= 1'b0;
      acquire_timer <= '0;
    end else begin
      state        <= next;
      search_start <= start_next;
      searching    <= next == SEARCH;
      tracking     <= next == TRACK;
      div_rst_n    <= next == SEARCH || next == TRACK || next == FAIL;
      lf_preset    <= next != TRACK;

      if (state == BIAS)
        bias_timer <= bias_timer + 6'd1;
      else
        bias_timer <= '0;

      // ACQUISITION TIME-OUT
      if (state != TRACK || locked || band_given)
        acquire_timer <= '0;
      else if (!acquire_over)
        acquire_timer <= acquire_timer + 1'b1;

      if (start_next)
        acquire_fail <= 1'b0;
      else if (state == TRACK && next == FAIL)
        acquire_fail <= 1'b1;

      // SUPPLIES
      if (auto_mode) begin
        bias_en <= next != OFF;
        vco_en  <= next != OFF && next != BIAS;
        creg_en <= next != OFF && next != BIAS;
      end else begin
        bias_en <= bias_req;
        vco_en  <= vco_req;
        creg_en <= creg_req;
      end

      if (!creg_en)
        vddr_timer <= '0;
      else if (!vddr_ok)
        vddr_timer <= vddr_timer + 11'd1;

      // LOSS OF LOCK
      if ((running && restart) || loss)
        lol_flag <= 1'b1;
      else if (locked || state == OFF)
        lol_flag <= 1'b0;
    end

  always_ff @(posedge clk or negedge hold_n)
    if (!hold_n)
      cp_en <= 1'b0;
    else
      cp_en <= next == TRACK;

endmodule
