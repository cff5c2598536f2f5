// Replays a column line recorded from the transistors into the sequencer and the model, with the
// clock, reset and row starts of the column testbench, and prints each line's sample.

`timescale 1ns / 1ps

module replay_tb;

  logic clk, rst_n, row_start;
  logic gain4;
  logic [8:0] phase;
  logic gain4_line;
  real vcol = 0.0;
  real vout, sample;

  integer lines = 9;
  integer line = -1;
  integer file, status;
  real at_ns, value;
  string replay;

  sequencer sequencer (.clk, .rst_n, .row_start, .gain4, .phase);
  dartcol_model model (.phase, .vcol, .vout, .sample, .gain4_line);

  line_source source (.clk, .rst_n, .row_start);

  // column line from the table, one row per nanosecond
  initial begin
    void'($value$plusargs("lines=%d", lines));
    if (!$value$plusargs("gain4=%b", gain4)) $fatal(1, "no +gain4");
    if (!$value$plusargs("replay=%s", replay)) $fatal(1, "no +replay table");
    file = $fopen(replay, "r");
    if (file == 0) $fatal(1, "cannot open %s", replay);
    while (!$feof(file)) begin
      status = $fscanf(file, "%f %f\n", at_ns, value);
      if (status != 2) $fatal(1, "garbled row in %s", replay);
      if (at_ns > $realtime) #(at_ns - $realtime);
      vcol = value;
    end
    $fatal(1, "the table ended before line %0d", lines - 1);
  end

  always @(negedge phase[3]) line = line + 1;

  // the first negedge comes from reset, before any line
  always @(negedge phase[6]) begin
    #1;
    if (line >= 0) $display("sample %0d gain%0d %.7f", line, gain4_line ? 4 : 1, sample);
    if (line == lines - 1) begin
      $display("replay done");
      $finish;
    end
  end

endmodule
