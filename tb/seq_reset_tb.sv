// Reset test of the line sequencer: no unknown output once rst_n has been asserted

`timescale 1ns / 1ps

module seq_reset_tb;

  localparam int LINE_COUNTS = 100;
  localparam int WARMUP_CLOCKS = 40 * 4;
  localparam int CLOCK_LIMIT = 40000;

  logic clk;
  logic rst_n;
  logic row_start;
  logic gain4;
  logic [8:0] phase;

  int unknown_outputs = 0;
  int checks = 0;
  int clocks = 0;
  logic watching = 1'b0;
  int offset;

  sequencer dut (
      .clk(clk),
      .rst_n(rst_n),
      .row_start(row_start),
      .gain4(gain4),
      .phase(phase)
  );

  // The clock itself starts unknown.
  initial begin
    clk = 1'bx;
    #3 clk = 1'b0;
    forever #5 clk = ~clk;
  end

  task automatic check(string where);
    checks++;
    if ($isunknown(phase)) begin
      unknown_outputs++;
      if (unknown_outputs <= 20) $display("unknown phase %b at %0t ns, %s", phase, $time, where);
    end
  endtask

  always @(clk) begin
    #1;
    if (watching) check("after a clock edge");
  end

  always @(posedge clk) begin
    clocks++;
    if (clocks > CLOCK_LIMIT) $fatal(1, "seq_reset_tb did not end within %0d clocks", CLOCK_LIMIT);
  end

  task automatic assert_reset(string where);
    rst_n = 1'b0;
    watching = 1'b1;
    #1 check(where);
  endtask

  // Releases rst_n on a falling edge with the inputs known, then waits out the start-up.
  task automatic release_reset();
    @(negedge clk);
    row_start = 1'b0;
    gain4 = 1'b1;
    @(negedge clk);
    rst_n = 1'b1;
    repeat (WARMUP_CLOCKS + 2) @(negedge clk);
  endtask

  task automatic pulse_row_start(logic gain);
    row_start = 1'b1;
    gain4 = gain;
    @(negedge clk);
    row_start = 1'b0;
  endtask

  initial begin
    // power-up with every input unknown, rst_n asserted before the first clock edge
    rst_n = 1'bx;
    row_start = 1'bx;
    gain4 = 1'bx;
    #2;
    assert_reset("power-up");
    repeat (5) @(negedge clk);
    release_reset();

    // rst_n in every count of a line, at both gains, from idle and back to back, at an
    // offset from the rising edge that moves from 0 to 9 ns, with the inputs unknown
    // while it is held
    for (int count = 0; count < LINE_COUNTS; count++) begin
      offset = (count == 0) ? 5 + count % 5 : (count * 3) % 10;
      pulse_row_start(count % 2 == 0);
      if (count % 4 >= 2) begin
        repeat (LINE_COUNTS - 1) @(negedge clk);
        pulse_row_start(count % 2 == 1);
      end

      // from the middle of count 0 to the chosen instant
      #(10 * count - 5 + offset);
      assert_reset($sformatf("rst_n %0d ns after the edge of count %0d", offset, count));
      row_start = 1'bx;
      gain4 = 1'bx;
      repeat (3) @(negedge clk);
      release_reset();
    end

    $display("reset test: %0d checks over %0d resets in mid-line", checks, LINE_COUNTS);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
