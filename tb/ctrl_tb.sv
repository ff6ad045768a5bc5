// Directed testbench of copwcl_ctrl with a behavioural oscillator and divider.
`timescale 1ns / 1fs

module ctrl_tb;

  logic       rst_n = 1'b0;
  logic       clk_ref = 1'b0, clk_host = 1'b0;
  logic [1:0] q = 2'b00;
  logic       div;
  logic       wide = 1'b0;
  logic       sel = 1'b0, we = 1'b0;
  logic [3:0] addr = 4'h0;
  logic [7:0] wdata = 8'h00;

  logic [7:0] rdata;
  logic [3:0] band;
  logic       bias_en, vco_en, creg_en, cp_en, lf_preset, div_rst_n, pw_en;
  logic       locked, lol, settled, cal_fail;

  integer failures = 0;
  integer checks = 0;

  copwcl_ctrl dut (.*);

  // CHECKS
  task automatic check(input bit ok, input string what);
    checks = checks + 1;
    if (!ok) begin
      failures = failures + 1;
      $display("FAIL %t: %s", $realtime, what);
    end
  endtask

  // REFERENCE AND HOST CLOCKS
  bit ref_running = 1'b1;

  initial forever begin
    #4.0;
    if (ref_running || clk_ref)
      clk_ref = ~clk_ref;
  end

  always #10.0 clk_host = ~clk_host;

  // OSCILLATOR AND DIV4
  // Made-up tuning table: f = f0 - band x step (GHz), so band 0 is the fastest. When cp_en rises on
  // a band within reach, an ideal loop holds 4.000 GHz (or held_ghz) with div's edge align_ns after
  // clk_ref's; the preset drops the hold.
  real f0 = 4.42, step = 0.055;
  real held_ghz = 4.0;
  real align_ns = 0.2;
  real reach_ghz = 0.1;
  bit  pll_held = 1'b0;
  bit  free_run = 1'b0;   // held_ghz whatever the controller does
  bit  realign = 1'b0;

  function automatic real band_ghz(input integer code);
    return f0 - code * step;
  endfunction

  function automatic real tap_period_ns();
    return 8.0 / (pll_held || free_run ? held_ghz : band_ghz(band));
  endfunction

  initial forever begin
    if (realign) begin
      @(posedge clk_ref);
      #(align_ns);
      realign = 1'b0;
      q = div_rst_n ? 2'b11 : 2'b00;
    end else begin
      #(tap_period_ns());
      if (!div_rst_n)
        q = 2'b00;
      else
        q = {q[0], ~q[1]};
    end
  end

  // div is q1 through an inverter and the count steps a flop delay later
  assign #0.15 div = q[1];

  always @(posedge cp_en)
    if (band_ghz(band) - 4.0 < reach_ghz && 4.0 - band_ghz(band) < reach_ghz) begin
      pll_held = 1'b1;
      realign  = 1'b1;
    end

  always @(posedge lf_preset)
    pll_held = 1'b0;

  // SUPPLY MONITOR
  bit     watch_supplies = 1'b0;
  integer supply_drops = 0;

  always @(negedge bias_en or negedge vco_en or negedge creg_en)
    if (watch_supplies)
      supply_drops = supply_drops + 1;

  // WATCHDOG MONITOR
  integer  false_alarms = 0;
  realtime ref_stop, lol_seen;

  always @(posedge dut.ref_lost)
    if (ref_running)
      false_alarms = false_alarms + 1;

  // HOST ACCESS
  task automatic write_reg(input logic [3:0] a, input logic [7:0] d);
    @(negedge clk_host);
    sel = 1'b1; we = 1'b1; addr = a; wdata = d;
    @(negedge clk_host);
    sel = 1'b0; we = 1'b0;
  endtask

  // A read spans one rising edge of clk_host, which a COUNT_L read needs to hold COUNT_H.
  task automatic read_reg(input logic [3:0] a, output logic [7:0] d);
    @(negedge clk_host);
    sel = 1'b1; we = 1'b0; addr = a;
    @(posedge clk_host);
    #1;
    d = rdata;
    sel = 1'b0;
  endtask

  // CTRL moves from old to new with the bits in first reaching the crossing one clk_ref cycle
  // before the rest, as skew between the bits can make them.
  logic [5:0] ctrl_arriving;

  task automatic stagger_ctrl(input logic [5:0] old_ctrl, new_ctrl, first);
    @(posedge clk_ref);
    #1;
    ctrl_arriving = (old_ctrl & ~first) | (new_ctrl & first);
    force dut.registers.ctrl_sync.d = ctrl_arriving;
    @(posedge clk_ref);
    #1;
    ctrl_arriving = new_ctrl;
    write_reg(4'h0, {2'b00, new_ctrl});
    release dut.registers.ctrl_sync.d;
  endtask

  // WAITS
  // Each wait is bounded by a count of clk_ref cycles and reports a miss.
  integer waited;

  `define WAIT_FOR(cond, cycles, what) \
    begin \
      waited = 0; \
      while (!(cond) && waited < (cycles)) begin \
        @(posedge clk_ref); \
        waited = waited + 1; \
      end \
      check(cond, what); \
    end

  task automatic restart_dut(input real new_f0);
    rst_n = 1'b0;
    f0 = new_f0;
    held_ghz = 4.0;
    wide = 1'b0;
    pll_held = 1'b0;
    #50;
    rst_n = 1'b1;
    repeat (3) @(posedge clk_host);
  endtask

  function automatic integer nearest_band();
    real best, err;
    integer code;
    nearest_band = 0;
    best = 1.0e9;
    for (code = 0; code < 16; code++) begin
      err = band_ghz(code) * 128.0 - 512.0;
      if (err < 0.0)
        err = -err;
      if (err < best) begin
        best = err;
        nearest_band = code;
      end
    end
  endfunction

  // CASES
  logic [7:0] value;
  logic [7:0] first_read [0:15];
  logic [7:0] second_read [0:15];
  realtime    t_bias, t_creg, t_div, t_lock, t_pw, t_settled;
  integer     expected, a, cycles;
  integer     bad, phase_step, window;
  logic [9:0] start_edges;
  real        error, worst;
  real        sweep_ghz [0:3] = '{3.99, 4.003, 4.0117, 4.05};

  initial begin
    $timeformat(-9, 1, " ns", 12);
    // START-UP ORDER AND SEARCH TO THE NEARER NEIGHBOUR
    // 4.42 - 0.055 b: band 7 counts 516.5 and band 8 counts 509.4, so the neighbour wins.
    restart_dut(4.42);
    expected = nearest_band();
    check(expected == 8, "table A nearest band is 8");
    `WAIT_FOR(bias_en, 100, "bias_en rises")
    t_bias = $realtime;
    check(!vco_en && !creg_en && !div_rst_n, "vco_en and creg_en after bias_en");
    `WAIT_FOR(creg_en, 100, "creg_en rises")
    t_creg = $realtime;
    check(vco_en, "vco_en with creg_en");
    check(t_creg > t_bias, "bias_en first");
    `WAIT_FOR(div_rst_n, 200, "div_rst_n released")
    t_div = $realtime;
    check(t_div - t_creg >= 6 * 8 * 8.0, "VDDR_WAIT of 384 ns before div_rst_n");
    check(t_div - t_creg < 6 * 8 * 8.0 + 40.0, "div_rst_n within 5 cycles of VDDR_WAIT");
    check(lf_preset && !cp_en, "preset on and pump off during the search");
    repeat (4) @(posedge clk_host);
    read_reg(4'h2, value);
    check(value[4] && value[5], "STATUS vddr_ok and search_busy");
    `WAIT_FOR(!lf_preset, 2000, "search ends")
    check(band == 4'(expected), $sformatf("search picks band %0d, got %0d", expected, band));
    check(!cal_fail, "no cal_fail on table A");
    check(cp_en, "pump on after the search");
    `WAIT_FOR(locked, 600, "lock after the search")
    t_lock = $realtime;
    check(t_lock - t_div > 0, "lock after the search");
    `WAIT_FOR(pw_en, 4, "pw_en after locked")
    t_pw = $realtime;
    `WAIT_FOR(settled, 80, "settled after SETTLE_WAIT")
    t_settled = $realtime;
    check(t_settled - t_pw >= 64 * 8.0, "settled 64 cycles after pw_en");
    $display("start-up: bias_en %t, creg_en %t, div_rst_n %t, locked %t, settled %t",
             t_bias, t_creg, t_div, t_lock, t_settled);
    check(!lol, "no lol in lock");
    repeat (10) @(posedge clk_host);
    read_reg(4'h2, value);
    check(value == 8'h55, $sformatf("STATUS locked settled vddr_ok search_done, got %02h", value));
    read_reg(4'h3, value);
    check(value == {4'h0, band}, "RESULT is the band in use");
    read_reg(4'h6, value);
    check(value == 8'h00, $sformatf("COUNT_L 512 in lock, got %02h", value));
    read_reg(4'h7, value);
    check(value == 8'h02, $sformatf("COUNT_H 512 in lock, got %02h", value));

    // LOSS OF LOCK ON WIDE
    wide = 1'b1;
    repeat (7) @(posedge clk_ref);
    wide = 1'b0;
    repeat (40) @(posedge clk_ref);
    check(locked && !lol, "wide high 7 cycles keeps lock");
    wide = 1'b1;
    repeat (14) @(posedge clk_ref);
    wide = 1'b0;
    check(lol && !locked && !settled, "wide high 8 cycles: lol, locked and settled low");
    check(lf_preset && !cp_en, "new search after lol");
    `WAIT_FOR(locked, 3000, "relock after lol")
    @(posedge clk_ref);
    #1;
    check(!lol, "lol clears at the next lock");
    check(band == 4'(expected), "relock on the same band");

    // LOSS OF LOCK ON COUNTS
    // 4.15 GHz counts 33-34 div edges in every 32-cycle window while wide stays low. Smaller
    // errors are left to wide, because lock detection counts div edges alone.
    `WAIT_FOR(settled, 200, "settled before the count case")
    held_ghz = 4.15;
    `WAIT_FOR(lol, 100, "two windows off: lol")
    check(!locked, "two windows off: locked low");
    held_ghz = 4.0;
    `WAIT_FOR(locked, 3000, "relock after the count case")

    // REFERENCE WATCHDOG
    `WAIT_FOR(settled, 200, "settled before the watchdog case")
    @(negedge clk_ref);
    ref_running = 1'b0;
    ref_stop = $realtime;
    wait (lol);
    lol_seen = $realtime;
    $display("watchdog: lol %t after the last clk_ref edge", lol_seen - ref_stop);
    check(lol_seen - ref_stop < 20 * 8.0, "watchdog within 20 div cycles");
    #10;
    check(lol && !locked && !settled && !cp_en, "stopped reference: lol, locked, settled, cp_en");
    repeat (4) @(posedge clk_host);
    read_reg(4'h2, value);
    check(value[7] && value[1] && !value[0], $sformatf("STATUS ref_lost and lol, got %02h", value));
    #2000;
    check(lol && !cp_en && !locked, "watchdog holds for 2 us");
    ref_running = 1'b1;
    `WAIT_FOR(lf_preset && dut.search_busy, 50, "new search after the reference returns")
    `WAIT_FOR(locked, 3000, "relock after the reference returns")
    @(posedge clk_ref);
    #1;
    check(!lol, "lol clears at relock");
    `WAIT_FOR(settled, 200, "settled before the register case")

    // REGISTER WRITES THAT MUST CHANGE NOTHING
    for (a = 0; a < 16; a++)
      read_reg(4'(a), first_read[a]);
    write_reg(4'h0, 8'h90);   // out of range, with the search bit
    write_reg(4'h0, 8'hFF);
    write_reg(4'h1, 8'h10);   // band above 15
    write_reg(4'h1, 8'hF3);
    for (a = 2; a < 16; a++)
      if (a != 4 && a != 5) begin
        write_reg(4'(a), 8'h5A);
        write_reg(4'(a), 8'h00);
      end
    repeat (40) @(posedge clk_ref);
    for (a = 0; a < 16; a++)
      read_reg(4'(a), second_read[a]);
    for (a = 0; a < 16; a++)
      check(second_read[a] == first_read[a],
            $sformatf("address %0h unchanged: %02h then %02h", a, first_read[a], second_read[a]));
    check(locked && !lf_preset && !dut.search_busy, "ignored writes start no search");
    write_reg(4'h1, 8'h05);
    read_reg(4'h1, value);
    check(value == 8'h05, "BAND write in range");
    write_reg(4'h4, 8'hA7);
    read_reg(4'h4, value);
    check(value == 8'hA7, "VDDR_WAIT write");
    read_reg(4'h8, value);
    check(value == 8'hC5, "ID");
    read_reg(4'h0, value);
    check(value == 8'h01, "CTRL reads 0x01");

    // CTRL WITH STAGGERED BITS
    // 0x01 -> 0x0E -> 0x01 in lock, auto's bit first and then the supplies' bits first: a mix
    // of the two words would stop the supplies.
    for (a = 0; a < 2; a++) begin
      watch_supplies = 1'b1;
      supply_drops = 0;
      stagger_ctrl(6'h01, 6'h0E, a == 0 ? 6'h01 : 6'h0E);
      repeat (20) @(posedge clk_ref);
      check(bias_en && vco_en && creg_en && locked, $sformatf("CTRL 0x0E, order %0d: supplies and lock", a));
      stagger_ctrl(6'h0E, 6'h01, a == 0 ? 6'h01 : 6'h0E);
      repeat (20) @(posedge clk_ref);
      check(bias_en && vco_en && creg_en && locked, $sformatf("CTRL 0x01, order %0d: supplies and lock", a));
      check(supply_drops == 0, $sformatf("CTRL staggered, order %0d: %0d supply drops", a, supply_drops));
      check(!lol && dut.sequencer.state == dut.sequencer.TRACK, $sformatf("CTRL staggered, order %0d: still tracking", a));
      watch_supplies = 1'b0;
      `WAIT_FOR(settled, 200, "settled after the CTRL case")
    end

    // COUNT ACROSS AN UPDATE
    // At 3.998 GHz COUNT moves between 511 (0x1FF) and 512 (0x200) every 128 cycles. Pairs of
    // reads one clk_host cycle apart straddle many updates, and each must give 511 or 512.
    held_ghz = 3.998;
    bad = 0;
    phase_step = 0;
    window = -1;
    for (cycles = 0; cycles < 400; cycles++) begin
      read_reg(4'h6, value);
      start_edges[7:0] = value;
      read_reg(4'h7, value);
      start_edges[9:8] = value[1:0];
      if (start_edges != 10'd511 && start_edges != 10'd512)
        bad = bad + 1;
      if (window >= 0 && start_edges != 10'(window))
        phase_step = phase_step + 1;
      window = start_edges;
    end
    check(bad == 0, $sformatf("COUNT_L then COUNT_H: %0d pairs of 400 not 511 or 512", bad));
    check(phase_step >= 4, $sformatf("COUNT changed %0d times over the pairs", phase_step));
    held_ghz = 4.0;
    `WAIT_FOR(settled, 200, "settled after the COUNT case")

    // SEARCH REQUEST BY REGISTER
    write_reg(4'h0, 8'h11);
    `WAIT_FOR(lf_preset, 20, "CTRL.search starts a search")
    read_reg(4'h0, value);
    check(value == 8'h01, "CTRL.search reads 0");
    `WAIT_FOR(locked, 3000, "lock after the requested search")

    // CAL_FAIL, ALL BANDS FAST
    // 5.0 - 0.055 b: band 15 counts 534, 22 above the target.
    restart_dut(5.0);
    `WAIT_FOR(dut.search_done, 3000, "search on table B ends")
    check(cal_fail, "cal_fail when every band is fast");
    check(band == 4'd15, $sformatf("closest band 15 kept, got %0d", band));
    cycles = 0;
    repeat (1500) begin
      @(posedge clk_ref);
      if (locked || cp_en || !lf_preset)
        cycles = cycles + 1;
    end
    check(cycles == 0, "no lock, pump or preset release after cal_fail");

    // CAL_FAIL, ALL BANDS SLOW
    // 3.90 GHz at band 0 counts 499, 13 below the target.
    restart_dut(3.90);
    `WAIT_FOR(dut.search_done, 3000, "search on table C ends")
    check(cal_fail, "cal_fail when every band is slow");
    check(band == 4'd0, $sformatf("closest band 0 kept, got %0d", band));

    // CAL_LIMIT EDGE
    // Band 0 at 3.9375 GHz counts exactly 504, 8 below the target, and at 3.9296875 GHz 503.
    restart_dut(3.9375);
    `WAIT_FOR(dut.search_done, 3000, "search on table D ends")
    check(!cal_fail && band == 4'd0, "no cal_fail at 8 counts");
    restart_dut(3.9296875);
    `WAIT_FOR(dut.search_done, 3000, "search on table D' ends")
    check(cal_fail && band == 4'd0, "cal_fail at 9 counts");

    // NEAREST IS THE BINARY SEARCH RESULT
    // 4.38 - 0.055 b: band 7 counts 511.4 and band 6 counts 518.5.
    restart_dut(4.38);
    expected = nearest_band();
    check(expected == 7, "table E nearest band is 7");
    `WAIT_FOR(dut.search_done, 3000, "search on table E ends")
    check(band == 4'(expected), $sformatf("search picks band %0d, got %0d", expected, band));

    // LOCK WAITS FOR 256 CYCLES OF WIDE LOW
    restart_dut(4.42);
    `WAIT_FOR(cp_en, 3000, "tracking starts")
    cycles = 0;
    repeat (600) begin
      @(posedge clk_ref);
      cycles = cycles + 1;
      wide = cycles % 200 == 0;
      if (locked)
        break;
    end
    wide = 1'b0;
    check(!locked, "no lock while wide pulses every 200 cycles");
    `WAIT_FOR(locked, 300, "lock after 256 cycles of wide low")

    // ACQUISITION TIME-OUT
    // wide pulses hold lock off past the 1024 cycles from cp_en
    restart_dut(4.42);
    `WAIT_FOR(cp_en, 3000, "tracking starts before the time-out")
    cycles = 0;
    while (!cal_fail && cycles < 1100) begin
      @(posedge clk_ref);
      cycles = cycles + 1;
      wide = cycles % 200 == 0;
    end
    wide = 1'b0;
    check(cycles == 1024, $sformatf("acquisition time-out: cal_fail %0d cycles after cp_en", cycles));
    check(!locked && !lol && !cp_en && lf_preset, "acquisition time-out: pump off, preset on, lol low");
    repeat (4) @(posedge clk_host);
    read_reg(4'h2, value);
    check(value[3] && !value[0], $sformatf("acquisition time-out: STATUS %02h", value));
    write_reg(4'h0, 8'h11);
    `WAIT_FOR(!cal_fail, 20, "acquisition time-out: a search clears cal_fail")
    `WAIT_FOR(locked, 3000, "acquisition time-out: lock after the new search")

    // HOST-DRIVEN START
    restart_dut(4.42);
    `WAIT_FOR(dut.search_busy, 200, "search under way")
    write_reg(4'h0, 8'h00);
    repeat (10) @(posedge clk_ref);
    check(!bias_en && !vco_en && !creg_en && !div_rst_n, "auto clear: all off");
    check(!dut.search_busy && !dut.search_done, "auto clear: search dropped");
    write_reg(4'h0, 8'h0E);
    write_reg(4'h0, 8'h1E);
    repeat (10) @(posedge clk_ref);
    check(bias_en && vco_en && creg_en, "enables follow CTRL");
    check(!div_rst_n && !dut.search_busy, "no search before vddr_ok");
    repeat (60) @(posedge clk_ref);
    write_reg(4'h0, 8'h1E);
    `WAIT_FOR(locked, 3000, "host-driven search locks")
    repeat (10) @(posedge clk_ref);
    check(!pw_en, "no pw_en without pw_req");
    write_reg(4'h0, 8'h2E);
    `WAIT_FOR(pw_en, 20, "pw_en on pw_req")
    write_reg(4'h0, 8'h2C);
    `WAIT_FOR(!div_rst_n, 20, "bias_en cleared: off")
    repeat (3) @(posedge clk_ref);
    check(!bias_en && lf_preset && !cp_en && !locked && !pw_en, "off state after bias_en cleared");

    // REFERENCE LOST, THEN THE BLOCK SWITCHED OFF
    // The host clears CTRL while the reference is stopped. When it returns the sequencer stops
    // the divider, and ref_lost and lol must still clear.
    restart_dut(4.42);
    `WAIT_FOR(settled, 3000, "settled before the switched-off case")
    @(negedge clk_ref);
    ref_running = 1'b0;
    wait (lol);
    write_reg(4'h0, 8'h00);
    #500;
    ref_running = 1'b1;
    `WAIT_FOR(!div_rst_n, 20, "divider held after the reference returns")
    repeat (40) @(posedge clk_ref);
    check(!lol && !bias_en && !dut.ref_lost, "switched off after a reference loss: lol and ref_lost clear");
    repeat (4) @(posedge clk_host);
    read_reg(4'h2, value);
    check(!value[7] && !value[1], $sformatf("switched off after a reference loss: STATUS %02h", value));
    write_reg(4'h0, 8'h01);
    `WAIT_FOR(locked, 3000, "lock after the switched-off case")

    // BAND OVERRIDE
    restart_dut(4.42);
    write_reg(4'h1, 8'h03);
    write_reg(4'h0, 8'h41);
    `WAIT_FOR(cp_en, 3000, "tracking with the override")
    check(band == 4'd3 && !cal_fail, $sformatf("override band 3 used without a search, got %0d", band));

    // WINDOW COUNTS ACROSS DIV'S EDGE
    // A reading taken between q entering 11 and the count stepping would be 4 low. First every
    // phase at exactly 4.000 GHz, then off 4 GHz so that the window ends slide across div's edge.
    free_run = 1'b1;
    held_ghz = 4.0;
    bad = 0;
    for (phase_step = 0; phase_step < 160; phase_step++) begin
      align_ns = phase_step * 0.05;
      realign = 1'b1;
      repeat (10) @(posedge clk_ref);
      start_edges = dut.edges;
      repeat (128) @(posedge clk_ref);
      if (10'(dut.edges - start_edges) != 10'd512)
        bad = bad + 1;
    end
    check(bad == 0, $sformatf("512 at every phase at 4.000 GHz, %0d phases off", bad));
    foreach (sweep_ghz[k]) begin
      held_ghz = sweep_ghz[k];
      repeat (10) @(posedge clk_ref);
      bad = 0;
      worst = 0.0;
      for (window = 0; window < 100; window++) begin
        start_edges = dut.edges;
        repeat (128) @(posedge clk_ref);
        error = 10'(dut.edges - start_edges) - held_ghz * 128.0;
        if (error < 0.0)
          error = -error;
        if (error > worst)
          worst = error;
        if (error >= 1.5)
          bad = bad + 1;
      end
      check(bad == 0, $sformatf("%.3f GHz: %0d of 100 windows off by 1.5 or more, worst %.2f",
                                held_ghz, bad, worst));
    end

    check(false_alarms == 0, $sformatf("%0d watchdog alarms with the reference running", false_alarms));

    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

  // TIME LIMIT
  initial begin
    #1200000;
    $display("FAIL time limit");
    $display("failures = %0d", failures + 1);
    $finish;
  end

endmodule
