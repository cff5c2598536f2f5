// Long records of the model that the transistors cannot afford: a linearity sweep of evenly
// spaced column swings at one gain, or a run of dark rows for the temporal noise. The column
// resets to 0.9 V and falls to its signal level with a 10 ns time constant once tx rises.
// Each line prints its swing and its sample.

`timescale 1ns / 1ps

module records_tb;

  localparam real RESET_V = 0.9;
  localparam real COLUMN_TAU_NS = 10.0;

  logic clk, rst_n, row_start;
  logic gain4 = 1'b1;
  logic [8:0] phase;
  logic gain4_line;
  real vcol = RESET_V;
  real vout, sample;

  integer lines = 256;
  real full_scale_v = 0.2;
  integer line = -1;
  real swing = 0.0;
  real level;

  sequencer sequencer (.clk, .rst_n, .row_start, .gain4, .phase);
  dartcol_model model (.phase, .vcol, .vout, .sample, .gain4_line);

  line_source source (.clk, .rst_n, .row_start);

  initial begin
    integer gain;
    void'($value$plusargs("lines=%d", lines));
    void'($value$plusargs("full_scale_v=%f", full_scale_v));
    if ($value$plusargs("gain=%d", gain)) gain4 = (gain == 4);
  end

  // swing of each line: evenly spaced from dark to full scale, a zero swing for one line
  always @(negedge phase[3]) begin
    line = line + 1;
    swing = (lines > 1) ? full_scale_v * line / (lines - 1) : 0.0;
  end

  // column: reset level until tx, then one pole towards its signal level until the next reset
  logic transferred = 1'b0;
  always @(posedge phase[2]) transferred = 1'b1;
  always @(posedge phase[1]) transferred = 1'b0;

  always #0.5 begin
    level = transferred ? RESET_V - swing : RESET_V;
    vcol = vcol + (level - vcol) * (1.0 - $exp(-0.5 / COLUMN_TAU_NS));
  end

  // the first negedge comes from reset, before any line
  always @(negedge phase[6]) begin
    #1;
    if (line >= 0) $display("line %0d %.7f %.7f", line, swing, sample);
    if (line == lines - 1) $finish;
  end

endmodule
