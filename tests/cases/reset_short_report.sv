// Garbled report for the reset test: it claims three outputs and prints two, so the count must fail.
`timescale 1ns / 1ps
`include "reset_report.svh"

module reset_short_report_tb;

  logic   known = 1'b0;
  integer reported = 0;

  initial begin
    #10;
    `REPORT_OUTPUT("first", known)
    `REPORT_OUTPUT("second", known)
    $display("reset_reported %0d", reported + 1);
    $finish;
  end

endmodule
