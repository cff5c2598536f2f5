// Longest stretch of idle counts over which the sequencer holds rs and rst high

`timescale 1ns / 1ps

module hold_tb;

  localparam int RS = 0, RST = 1;
  localparam int WAIT_COUNTS = 200;
  localparam int IDLE_COUNTS = 5000;

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic [8:0] phase;

  int rs_run = 0, rst_run = 0;
  int rs_hold = 0, rst_hold = 0;

  always #5 clk = ~clk;

  sequencer dut (
      .clk(clk),
      .rst_n(rst_n),
      .row_start(1'b0),
      .gain4(1'b1),
      .phase(phase)
  );

  initial begin
    repeat (2) @(negedge clk);
    rst_n = 1'b1;
    repeat (WAIT_COUNTS) @(negedge clk);

    repeat (IDLE_COUNTS) begin
      @(negedge clk);
      if ($isunknown(phase[RS]) || $isunknown(phase[RST])) $fatal(1, "unknown rs or rst while idle");
      rs_run = phase[RS] ? rs_run + 1 : 0;
      rst_run = phase[RST] ? rst_run + 1 : 0;
      if (rs_run > rs_hold) rs_hold = rs_run;
      if (rst_run > rst_hold) rst_hold = rst_run;
    end

    $display("idle_counts = %0d", IDLE_COUNTS);
    $display("rs_hold_counts = %0d", rs_hold);
    $display("rst_hold_counts = %0d", rst_hold);
    $finish;
  end

endmodule
