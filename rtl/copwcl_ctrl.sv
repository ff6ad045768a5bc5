// copwcl controller: start-up, band search, lock detection, corrector enable and host registers.
module copwcl_ctrl (
  input  logic       rst_n,      // power-on reset, asynchronous, active low
  input  logic       clk_ref,    // 125 MHz reference, from refbuf
  input  logic       div,        // 125 MHz divider output (div4)
  input  logic [1:0] q,          // div4's q1 q0
  input  logic       wide,       // pfd flag, asynchronous
  input  logic       clk_host,   // 50 MHz host clock
  input  logic       sel,
  input  logic       we,
  input  logic [3:0] addr,
  input  logic [7:0] wdata,
  output logic [7:0] rdata,
  output logic [3:0] band,
  output logic       bias_en,
  output logic       vco_en,
  output logic       creg_en,
  output logic       cp_en,
  output logic       lf_preset,
  output logic       div_rst_n,
  output logic       pw_en,
  output logic       locked,
  output logic       lol,
  output logic       settled,
  output logic       cal_fail
);

  // RESETS
  logic ref_rst_n, host_rst_n, div_side_rst_n, watch_rst_n, hold_n, hold_arst_n;
  logic ref_lost;

  // rst_n to each clock: reset_sync
  reset_sync ref_reset (.clk(clk_ref), .arst_n(rst_n), .rst_n(ref_rst_n));
  reset_sync host_reset (.clk(clk_host), .arst_n(rst_n), .rst_n(host_rst_n));
  reset_sync div_reset (.clk(div), .arst_n(rst_n), .rst_n(div_side_rst_n));
  // The watchdog is also cleared while the divider is held, which stops div and would otherwise
  // leave ref_lost set with the block switched off.
  reset_sync watch_reset (.clk(div), .arst_n(rst_n && div_rst_n), .rst_n(watch_rst_n));

  // Watchdog hold: asserts with ref_lost (div), released by reset_sync on clk_ref when the
  // reference returns. It clears locked, settled and cp_en while clk_ref is stopped.
  assign hold_arst_n = rst_n && !ref_lost;
  reset_sync hold_reset (.clk(clk_ref), .arst_n(hold_arst_n), .rst_n(hold_n));

  // REFERENCE WATCHDOG
  // The toggle moves on clk_ref's falling edge, away from div's edge in lock.
  logic       ref_toggle, toggle_seen, toggle_last;
  logic [4:0] quiet;

  always_ff @(negedge clk_ref or negedge ref_rst_n)
    if (!ref_rst_n)
      ref_toggle <= 1'b0;
    else
      ref_toggle <= ~ref_toggle;

  // ref_toggle to div: sync2
  sync2 toggle_sync (.clk(div), .rst_n(watch_rst_n), .d(ref_toggle), .q(toggle_seen));

  always_ff @(posedge div or negedge watch_rst_n)
    if (!watch_rst_n) begin
      toggle_last <= 1'b0;
      quiet       <= '0;
      ref_lost    <= 1'b0;
    end else begin
      toggle_last <= toggle_seen;
      if (toggle_seen != toggle_last) begin
        quiet    <= '0;
        ref_lost <= 1'b0;
      end else if (quiet != 5'd16) begin
        quiet <= quiet + 5'd1;
        if (quiet == 5'd15)
          ref_lost <= 1'b1;
      end
    end

  // EDGE COUNT
  logic [9:0] edges;
  logic [7:0] div_edges;

  count_sync counter (
    .div(div), .div_rst_n(div_side_rst_n), .q(q),
    .clk_ref(clk_ref), .rst_n(ref_rst_n), .edges(edges), .div_edges(div_edges)
  );

  logic wide_ref;

  // wide from the pfd to clk_ref: sync2
  sync2 wide_sync (.clk(clk_ref), .rst_n(ref_rst_n), .d(wide), .q(wide_ref));

  // REGISTERS
  logic       auto_mode, bias_req, vco_req, creg_req, search_req, pw_req, band_ovr;
  logic [3:0] band_set;
  logic [7:0] vddr_wait, settle_wait, status;
  logic [9:0] last_count;
  logic       vddr_ok, search_busy, search_done;

  assign status = {ref_lost, search_done, search_busy, vddr_ok, cal_fail, settled, lol, locked};

  regs registers (
    .clk_host(clk_host), .host_rst_n(host_rst_n),
    .sel(sel), .we(we), .addr(addr), .wdata(wdata), .rdata(rdata),
    .clk_ref(clk_ref), .ref_rst_n(ref_rst_n),
    .auto_mode(auto_mode), .bias_req(bias_req), .vco_req(vco_req), .creg_req(creg_req),
    .search_req(search_req), .pw_req(pw_req), .band_ovr(band_ovr), .band_set(band_set),
    .vddr_wait(vddr_wait), .settle_wait(settle_wait),
    .status(status), .result(band), .count(last_count)
  );

  // SEQUENCER
  logic search_start, search_finish, searching, tracking, lol_flag, loss;
  logic search_fail, acquire_fail;

  seq sequencer (
    .clk(clk_ref), .rst_n(ref_rst_n), .hold_n(hold_n),
    .auto_mode(auto_mode), .bias_req(bias_req), .vco_req(vco_req), .creg_req(creg_req),
    .search_req(search_req), .vddr_wait(vddr_wait),
    .search_finish(search_finish), .search_fail(search_fail), .band_given(band_ovr), .locked(locked), .loss(loss),
    .bias_en(bias_en), .vco_en(vco_en), .creg_en(creg_en), .div_rst_n(div_rst_n),
    .lf_preset(lf_preset), .cp_en(cp_en), .vddr_ok(vddr_ok),
    .search_start(search_start), .searching(searching), .tracking(tracking),
    .lol_flag(lol_flag), .acquire_fail(acquire_fail)
  );

  // a search off target, or a loop that does not lock on the band found
  assign cal_fail = search_fail || acquire_fail;

  // lol is set at once by the watchdog, then held by the sequencer until the next lock
  assign lol = lol_flag || ref_lost;

  // BAND SEARCH
  logic [9:0] search_count;
  logic       search_count_valid;

  band_search search (
    .clk(clk_ref), .rst_n(ref_rst_n),
    .start(search_start), .enable(searching), .override(band_ovr), .override_band(band_set),
    .edges(edges),
    .band(band), .busy(search_busy), .done(search_done), .finish(search_finish),
    .fail(search_fail), .count(search_count), .count_valid(search_count_valid)
  );

  // LOCK DETECTION
  logic [9:0] lock_count;
  logic       lock_count_valid;

  lock_det lock (
    .clk(clk_ref), .rst_n(hold_n),
    .enable(tracking), .edges(edges), .div_edges(div_edges), .wide(wide_ref),
    .locked(locked), .loss(loss), .count(lock_count), .count_valid(lock_count_valid)
  );

  always_ff @(posedge clk_ref or negedge ref_rst_n)
    if (!ref_rst_n)
      last_count <= '0;
    else if (search_count_valid)
      last_count <= search_count;
    else if (lock_count_valid)
      last_count <= lock_count;

  // CORRECTOR
  pw_ctl corrector (
    .clk(clk_ref), .rst_n(ref_rst_n), .hold_n(hold_n),
    .request(auto_mode || pw_req), .locked(locked), .settle_wait(settle_wait),
    .pw_en(pw_en), .settled(settled)
  );

endmodule
