// Self-checking testbench of the line sequencer driving the column model

`timescale 1ns / 1ps

module seq_tb;

  localparam int RS = 0, RST = 1, TX = 2, SHR = 3, CFR = 4, GSEL = 5, SHS = 6, CM1 = 7, CM2 = 8;
  localparam int LINE_COUNTS = 100;
  localparam int WARMUP_REFRESHES = 40;
  localparam int WARMUP_CLOCKS = WARMUP_REFRESHES * 4;
  localparam int REFRESH_RST_FROM = 1, REFRESH_RST_TO = 4;
  localparam int SAMPLE_COUNT = 65;
  localparam int CLOCK_LIMIT = 4000;
  localparam real SAMPLE_TOLERANCE_V = 0.5e-3;
  localparam logic [8:0] IDLE_PHASE = (9'd1 << RS) | (9'd1 << RST) | (9'd1 << SHR) | (9'd1 << CFR);

  logic clk = 1'b0;
  logic rst_n;
  logic row_start;
  logic gain4;
  logic [8:0] phase;

  real vcol;
  real vout;
  real sample;
  logic gain4_line;

  int failures = 0;
  int clocks = 0;

  always #5 clk = ~clk;

  sequencer dut (
      .clk(clk),
      .rst_n(rst_n),
      .row_start(row_start),
      .gain4(gain4),
      .phase(phase)
  );

  dartcol_model model (
      .phase(phase),
      .vcol(vcol),
      .vout(vout),
      .sample(sample),
      .gain4_line(gain4_line)
  );

  function automatic string phase_name(int index);
    case (index)
      RS: return "rs";
      RST: return "rst";
      TX: return "tx";
      SHR: return "shr";
      CFR: return "cfr";
      GSEL: return "gsel";
      SHS: return "shs";
      CM1: return "cm1";
      default: return "cm2";
    endcase
  endfunction

  task automatic fail(string message);
    failures++;
    if (failures <= 40) $display("FAIL at %0t ns: %s", $time, message);
  endtask

  // light per row, as delta vcol in volts
  function automatic real light_v(int row);
    case (row % 16)
      0: return 0.120;
      1: return 0.045;
      2: return 0.190;
      3: return 0.000;
      4: return 0.075;
      5: return 0.160;
      6: return 0.030;
      7: return 0.140;
      8: return 0.095;
      9: return 0.180;
      10: return 0.060;
      11: return 0.110;
      12: return 0.015;
      13: return 0.170;
      14: return 0.085;
      default: return 0.130;
    endcase
  endfunction

  // behavioural pixel and column line
  localparam real STEP_NS = 0.1;
  localparam real FD_RESET_V = 1.5;
  localparam real FD_NEW_ROW_V = 1.2;
  localparam real FOLLOWER_VGS_V = 0.77;
  localparam real COLUMN_LOW_V = 0.2;
  real reset_factor, transfer_factor, column_factor;
  real fd = FD_NEW_ROW_V;
  real pd = 0.0;
  real moved, column_target;
  int row = -1;

  initial begin
    vcol = COLUMN_LOW_V;
    reset_factor = 1.0 - $exp(-STEP_NS / 1.0);
    transfer_factor = 1.0 - $exp(-STEP_NS / 2.0);
    column_factor = 1.0 - $exp(-STEP_NS / 12.0);
  end

  // Each line selects the next row, with its own exposure. The idle refresh's rs drop keeps
  // the row it has.
  event line_started;
  always @(line_started) begin
    row = row + 1;
    pd = light_v(row);
    fd = FD_NEW_ROW_V;
  end

  always #(STEP_NS) begin
    if (phase[RST] === 1'b1) fd = fd + (FD_RESET_V - fd) * reset_factor;
    if (phase[TX] === 1'b1) begin
      moved = pd * transfer_factor;
      pd = pd - moved;
      fd = fd - moved;
    end
    column_target = (phase[RS] === 1'b1) ? fd - FOLLOWER_VGS_V : COLUMN_LOW_V;
    vcol = vcol + (column_target - vcol) * column_factor;
  end

  // expected phases, from the line timing table
  function automatic logic in_window(int count, int high_from, int low_at);
    if (high_from < low_at) return (count >= high_from) && (count < low_at);
    return (count >= high_from) || (count < low_at);
  endfunction

  function automatic logic [8:0] line_phase(int count, logic [8:0] held, logic gain1);
    logic [8:0] p;
    int refresh;
    p = '0;
    p[RS]  = in_window(count, 1, LINE_COUNTS);
    p[RST] = in_window(count, 99, 14);
    p[SHR] = in_window(count, 1, 40);
    p[CFR] = in_window(count, 1, 41);
    p[SHS] = in_window(count, 20, 65);
    p[TX]  = in_window(count, 43, 45);

    // The reset loop stays as it was at count 0: closed after idle, open after a line.
    if (count == 0) begin
      p[SHR] = held[SHR];
      p[CFR] = held[CFR];
    end

    p[GSEL] = (count >= 2) ? gain1 : held[GSEL];

    // CMFB pulses one count wide, every other count from 2, none from 34
    refresh = count - 2;
    if (count >= 2 && count < 34 && refresh % 2 == 0) begin
      if ((refresh / 2) % 2 == 0) p[CM1] = 1'b1;
      else p[CM2] = 1'b1;
    end
    return p;
  endfunction

  // Idle: cm1 one count after the sequencer goes idle, cm2 two counts later. Every 100 counts
  // from the first idle count, rs is low for one count and rst for the next four, which a row
  // start waiting to run cuts short.
  function automatic logic [8:0] idle_phase(int idle_count, logic [8:0] held, logic waiting);
    logic [8:0] p;
    int refresh;
    p = IDLE_PHASE;
    p[GSEL] = held[GSEL];
    p[CM1] = (idle_count % 4 == 1);
    p[CM2] = (idle_count % 4 == 3);
    refresh = idle_count % LINE_COUNTS;
    if (refresh == 0) p[RS] = 1'b0;
    if (refresh >= REFRESH_RST_FROM && refresh <= REFRESH_RST_TO && !waiting) p[RST] = 1'b0;
    return p;
  endfunction

  // reference line state
  logic [8:0] expected;
  logic expect_running;
  logic expect_gain4;
  int expect_count;
  int expect_idle_count;
  int clocks_since_reset;
  int line_index = -1;
  real line_light;
  logic accept;
  logic request;
  logic expect_waiting;
  logic waited;
  logic waiting_gain4;
  logic warm;

  logic reset_since_check = 1'b1;
  logic first_line_due = 1'b1;
  int refreshes_seen = 0;
  int reset_pulses_seen = 0;
  int rs_held = 0;
  int rst_held = 0;

  always @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      reset_since_check = 1'b1;
      first_line_due = 1'b1;
      refreshes_seen = 0;
      reset_pulses_seen = 0;
      expected = IDLE_PHASE;
      expect_waiting = 1'b0;
      expect_running = 1'b0;
      expect_count = 0;
      expect_idle_count = -1;
      clocks_since_reset = 0;
    end else begin
      clocks_since_reset++;
      warm = (clocks_since_reset >= WARMUP_CLOCKS);

      // A row start that comes while an idle refresh holds rst low waits one count.
      waited = expect_waiting;
      request = (row_start === 1'b1) || expect_waiting;
      accept = request && warm && (!expect_running || expect_count == LINE_COUNTS - 1) &&
          !(!expect_running && !expected[RST]);
      if (row_start === 1'b1 && !expect_waiting) waiting_gain4 = gain4;
      expect_waiting = request && warm && !accept && !expect_running;

      if (accept) begin
        expect_running = 1'b1;
        expect_count = 0;
        expect_gain4 = waited ? waiting_gain4 : gain4;
        line_index++;
        line_light = light_v(line_index);
        -> line_started;
      end else if (expect_running && expect_count == LINE_COUNTS - 1) begin
        expect_running = 1'b0;
        expect_idle_count = 0;
      end else if (expect_running) begin
        expect_count++;
      end else begin
        expect_idle_count++;
      end

      if (expect_running) expected = line_phase(expect_count, expected, !expect_gain4);
      else expected = idle_phase(expect_idle_count, expected, expect_waiting);
    end
  end

  // checks, in the middle of each count
  logic [8:0] previous;
  logic checking = 1'b0;
  int line_checks = 0;
  real wanted;

  task automatic apart(int first, int second);
    if ((phase[first] && phase[second]) || (phase[first] && previous[second]) ||
        (previous[first] && phase[second]))
      fail($sformatf("%s and %s less than one count apart", phase_name(first), phase_name(second)));
  endtask

  always @(negedge clk) begin
    clocks++;
    if (checking) begin
      for (int i = 0; i < 9; i++)
        if (phase[i] !== expected[i])
          fail($sformatf("%s is %b, expected %b (%s count %0d)", phase_name(i), phase[i], expected[i],
                         expect_running ? "line" : "idle",
                         expect_running ? expect_count : expect_idle_count));

      // A reset moves every phase at once, so the count across it is not held to these.
      if (!reset_since_check) begin
        apart(CM1, CM2);
        apart(TX, RST);
        apart(TX, SHR);
        apart(TX, CFR);
        apart(TX, CM1);
        apart(TX, CM2);
        if (!phase[RS] && !phase[RST]) fail("rst low while rs was low");
        if (previous[SHR] && !phase[SHR] && !phase[CFR]) fail("cfr fell with shr");
        if (phase[GSEL] !== previous[GSEL] && !(phase[SHR] && previous[SHR]))
          fail("gsel changed while shr was low");
      end

      // Idle counts that rs and rst have each stayed high for. A driver whose input stays high
      // for longer than a line is not refreshed as it is in lines.
      rs_held = (!expect_running && phase[RS]) ? rs_held + 1 : 0;
      rst_held = (!expect_running && phase[RST]) ? rst_held + 1 : 0;
      if (rs_held == LINE_COUNTS) fail("rs held high for a line's time while idle");
      if (rst_held == LINE_COUNTS) fail("rst held high for a line's time while idle");

      // start-up wait, counted on the outputs
      if (!expect_running && phase[CM1] && !previous[CM1]) refreshes_seen++;
      if (!expect_running && phase[RST] && !previous[RST]) reset_pulses_seen++;
      if (expect_running && first_line_due) begin
        first_line_due = 1'b0;
        $display("first line after reset: %0d idle refreshes and %0d rst pulses before it",
                 refreshes_seen, reset_pulses_seen);
        if (refreshes_seen < WARMUP_REFRESHES)
          fail($sformatf("line after only %0d idle refreshes", refreshes_seen));
        if (reset_pulses_seen < 1) fail("first line after reset with no rst pulse before it");
      end

      if (expect_running && expect_count == SAMPLE_COUNT) begin
        line_checks++;
        wanted = (expect_gain4 ? 4.0 : 1.0) * line_light;
        $display("line %0d: gain %0d, light %.1f mV, sample %.3f mV, expected %.3f mV", line_index,
                 expect_gain4 ? 4 : 1, line_light * 1e3, sample * 1e3, wanted * 1e3);
        if (sample > wanted + SAMPLE_TOLERANCE_V || sample < wanted - SAMPLE_TOLERANCE_V)
          fail($sformatf("line %0d sample %.3f mV, expected %.3f mV", line_index, sample * 1e3,
                         wanted * 1e3));
        if (gain4_line !== expect_gain4)
          fail($sformatf("line %0d amplified at the wrong gain", line_index));
      end
    end
    previous = phase;
    reset_since_check = !rst_n;
  end

  always @(posedge clk)
    if (clocks > CLOCK_LIMIT) $fatal(1, "seq_tb did not end within %0d clocks", CLOCK_LIMIT);

  // stimulus, stepped on falling clock edges
  task automatic wait_clocks(int count);
    repeat (count) @(negedge clk);
  endtask

  // One clock wide, sampled on the next rising edge
  task automatic pulse_row_start(logic gain);
    row_start = 1'b1;
    gain4 = gain;
    @(negedge clk);
    row_start = 1'b0;
  endtask

  // Starts a line from a falling edge; returns in the middle of count 0.
  task automatic start_line(logic gain);
    pulse_row_start(gain);
  endtask

  // From the middle of count 0, runs to the middle of count 99.
  task automatic to_last_count();
    wait_clocks(LINE_COUNTS - 1);
  endtask

  task automatic reset_now();
    rst_n = 1'b0;
    #1;
    if (phase !== IDLE_PHASE) fail($sformatf("phase %b just after rst_n, expected idle", phase));
  endtask

  initial begin
    rst_n = 1'b0;
    row_start = 1'bx;
    gain4 = 1'bx;
    wait_clocks(1);
    checking <= 1'b1;
    wait_clocks(2);
    row_start = 1'b0;
    gain4 = 1'b1;
    rst_n = 1'b1;

    // start-up wait: row starts on clocks 1, 80 and 159 after release are ignored
    pulse_row_start(1'b1);
    wait_clocks(78);
    pulse_row_start(1'b0);
    wait_clocks(78);
    pulse_row_start(1'b1);

    // first line on clock 161, gain 4, with row starts at counts 50 and 98 ignored
    wait_clocks(1);
    start_line(1'b1);
    wait_clocks(50);
    pulse_row_start(1'b0);
    wait_clocks(47);
    pulse_row_start(1'b0);

    // back to back at gain 1, a row start at count 10 ignored, then no row start
    start_line(1'b0);
    wait_clocks(10);
    pulse_row_start(1'b1);
    wait_clocks(88);

    // back to idle for 37 counts, then gain 1 from idle with gain4 moving mid-line
    wait_clocks(1 + 37);
    start_line(1'b0);
    wait_clocks(30);
    gain4 = 1'b1;
    wait_clocks(69);

    // four lines back to back: gains 4, 4, 1 and 4
    start_line(1'b1);
    to_last_count();
    start_line(1'b1);
    to_last_count();
    start_line(1'b0);
    to_last_count();
    start_line(1'b1);
    to_last_count();

    // a missing row start, then a row start on the first idle count
    wait_clocks(1);
    start_line(1'b0);
    to_last_count();

    // a missing row start, then one in the third idle count, which the refresh holds over a
    // count with rst raised; gain4 moves in that count
    wait_clocks(3);
    pulse_row_start(1'b0);
    gain4 = 1'b1;
    wait_clocks(1);
    to_last_count();

    // reset in mid-line, between clock edges
    start_line(1'b1);
    wait_clocks(57);
    #2;
    reset_now();
    wait_clocks(3);
    rst_n = 1'b1;

    // start-up wait again: clock 158 ignored, clock 160 starts gain 1
    wait_clocks(157);
    pulse_row_start(1'b1);
    wait_clocks(1);
    start_line(1'b0);
    to_last_count();
    start_line(1'b1);
    to_last_count();

    // idle to the end
    wait_clocks(1 + 20);

    $display("lines sampled: %0d", line_checks);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
