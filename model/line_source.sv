// Clock, reset and row starts as the column testbench makes them: the clock crosses mid-supply
// 0.25 ns into each 10 ns period, rst_n rises at 50 ns and a one-clock row start comes every
// microsecond from 1.903 us.

`timescale 1ns / 1ps

module line_source (
    output logic clk,
    output logic rst_n,
    output logic row_start
);

  initial begin
    clk = 1'b0;
    #0.25 clk = 1'b1;
    forever #5 clk = !clk;
  end

  initial begin
    rst_n = 1'b0;
    #50 rst_n = 1'b1;
  end

  initial begin
    row_start = 1'b0;
    #1903;
    forever begin
      row_start = 1'b1;
      #10 row_start = 1'b0;
      #990;
    end
  end

endmodule
