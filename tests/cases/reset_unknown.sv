// Known answer for the reset test: one of two output flip-flops has no reset, so one output is unknown.
`timescale 1ns / 1ps
`include "reset_report.svh"

module reset_unknown (
  input  logic clk,
  input  logic rst_n,
  input  logic d,
  output logic held,
  output logic loose
);

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)
      held <= 1'b0;
    else
      held <= d;

  always_ff @(posedge clk)
    loose <= ~loose;

endmodule

module reset_unknown_tb;

  logic   clk = 1'b0, rst_n = 1'b0, d = 1'b1;
  logic   held, loose;
  integer reported = 0;

  reset_unknown dut (.*);

  always #4.0 clk = ~clk;

  initial begin
    #20;
    rst_n = 1'b1;
    #100;
    `REPORT_OUTPUT("held", held)
    `REPORT_OUTPUT("loose", loose)
    $display("reset_reported %0d", reported);
    $finish;
  end

endmodule
