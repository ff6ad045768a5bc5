// Reset test: every output and every register read, with the clocks running.
`timescale 1ns / 1ps
`include "reset_report.svh"

module reset_tb;

  logic       rst_n = 1'b1;
  logic       clk_ref = 1'b0, clk_host = 1'b0, tap = 1'b0;
  logic       div;
  logic [1:0] q = 2'b00;
  logic       wide = 1'b0;
  logic       sel = 1'b0, we = 1'b0;
  logic [3:0] addr = 4'h0;
  logic [7:0] wdata = 8'h00;

  logic [7:0] rdata;
  logic [3:0] band;
  logic       bias_en, vco_en, creg_en, cp_en, lf_preset, div_rst_n, pw_en;
  logic       locked, lol, settled, cal_fail;

  integer reported = 0;

  copwcl_ctrl dut (.*);

  // CLOCKS
  always #4.0 clk_ref = ~clk_ref;
  always #10.0 clk_host = ~clk_host;
  always #1.0 tap = ~tap;   // 500 MHz tap of a 4.0 GHz oscillator

  // DIV4
  // Held in reset until div_rst_n is 1, as the transistor div4 is held while its reset is unknown.
  always @(posedge tap or negedge div_rst_n)
    if (div_rst_n !== 1'b1)
      q <= 2'b00;
    else
      q <= {q[0], ~q[1]};

  assign div = q[1];

  // REPORT
  task automatic report(input string label);
    $display("reset_check %s", label);
    `REPORT_OUTPUT("band", band)
    `REPORT_OUTPUT("bias_en", bias_en)
    `REPORT_OUTPUT("vco_en", vco_en)
    `REPORT_OUTPUT("creg_en", creg_en)
    `REPORT_OUTPUT("cp_en", cp_en)
    `REPORT_OUTPUT("lf_preset", lf_preset)
    `REPORT_OUTPUT("div_rst_n", div_rst_n)
    `REPORT_OUTPUT("pw_en", pw_en)
    `REPORT_OUTPUT("locked", locked)
    `REPORT_OUTPUT("lol", lol)
    `REPORT_OUTPUT("settled", settled)
    `REPORT_OUTPUT("cal_fail", cal_fail)
    sel = 1'b0;
    #1;
    `REPORT_OUTPUT("rdata_idle", rdata)
    sel = 1'b1;
    for (int a = 0; a < 16; a++) begin
      addr = 4'(a);
      #1;
      `REPORT_OUTPUT($sformatf("rdata_%0h", a), rdata)
    end
    sel = 1'b0;
  endtask

  // rst_n starts high, so its assertion at 1 ns is a falling edge for every asynchronous reset.
  initial begin
    #1;
    rst_n = 1'b0;
    #99;
    report("in_reset");
    rst_n = 1'b1;
    #200;
    report("after_200ns");
    #3000;
    report("after_3200ns");
    wait (locked === 1'b1);
    $display("reset_locked %t", $realtime);
    #1000;
    report("after_lock");
    $display("reset_reported %0d", reported);
    $finish;
  end

endmodule
