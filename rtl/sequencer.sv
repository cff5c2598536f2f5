// Dartcol line sequencer.
//
// A row start accepted while idle (or in the last count of a line) runs one line of 100
// counts, during which a decoder turns the count into the nine column phases, registered as
// one vector. Between lines the sequencer idles with the row selected and its pixel in reset
// (rs, rst high), the amplifier in reset (shr, cfr high) and the CMFB refreshing (cm1, cm2
// alternating). Every 100 idle counts it drops rs for one count and then rst for four, as a
// line does, so both bootstrapped row drivers keep their boost however long the idle lasts.
// After reset it accepts no row start until WARMUP_REFRESHES CMFB refreshes have run.

`timescale 1ns / 1ps

module sequencer #(
    parameter int LINE_COUNTS      = 100,
    parameter int WARMUP_REFRESHES = 40
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       row_start,
    input  logic       gain4,
    output logic [8:0] phase
);

  // phase vector bits
  localparam int RS = 0, RST = 1, TX = 2, SHR = 3, CFR = 4, GSEL = 5, SHS = 6, CM1 = 7, CM2 = 8;
  // idle: row selected with the pixel in reset, amplifier in reset, CMFB between refreshes,
  // gain 4 selected
  localparam logic [8:0] IDLE_PHASE = (9'd1 << RS) | (9'd1 << RST) | (9'd1 << SHR) | (9'd1 << CFR);

  logic       running;
  logic [6:0] count;
  logic [1:0] idle_step;
  logic [5:0] refreshes;
  logic       warm;
  logic       gain1_line;
  logic       waiting;
  logic       gain1_waiting;

  logic       request;
  logic       dip;
  logic       accept;
  logic       last_count;
  logic       running_next;
  logic [6:0] count_next;
  logic [8:0] phase_next;

  assign warm       = (refreshes == 6'(WARMUP_REFRESHES));
  assign last_count = running && (count == 7'(LINE_COUNTS - 1));
  // A row start that comes while an idle refresh holds rst low waits one count, in which rst
  // rises. When rs fell in the same count as rst rose, the follower's source jumped as its
  // current stopped and lifted floating diffusion 0.1 V above VDD before the reset device was on.
  assign request    = row_start || waiting;
  assign dip        = !running && !phase[RST];
  assign accept     = request && warm && (!running || last_count) && !dip;

  // next line state
  always_comb begin
    running_next = running;
    count_next   = count;
    if (accept) begin
      running_next = 1'b1;
      count_next   = '0;
    end else if (last_count) begin
      running_next = 1'b0;
      count_next   = '0;
    end else begin
      count_next = (count == 7'(LINE_COUNTS - 1)) ? '0 : count + 7'd1;
    end
  end

  // phase decoder
  always_comb begin
    phase_next = '0;
    if (running_next) begin
      // rst rises at count 99, a count before rs falls, and holds floating diffusion at VDD
      // while the row is switched. tx is two counts long, 43 and 44.
      phase_next[RS]   = (count_next >= 7'd1);
      phase_next[SHR]  = (count_next >= 7'd1) && (count_next < 7'd40);
      phase_next[CFR]  = (count_next >= 7'd1) && (count_next < 7'd41);
      phase_next[RST]  = (count_next < 7'd14) || (count_next >= 7'd99);
      phase_next[SHS]  = (count_next >= 7'd20) && (count_next < 7'd65);
      phase_next[TX]   = (count_next >= 7'd43) && (count_next < 7'd45);
      phase_next[CM1]  = (count_next >= 7'd2) && (count_next < 7'd34) && (count_next[1:0] == 2'd2);
      phase_next[CM2]  = (count_next >= 7'd2) && (count_next < 7'd34) && (count_next[1:0] == 2'd0);
      phase_next[GSEL] = (count_next >= 7'd2) ? gain1_line : phase[GSEL];

      // Count 0 keeps the reset phases as they were, so a line started from idle
      // does not open the reset loop for one count.
      if (count_next == 7'd0) begin
        phase_next[SHR] = phase[SHR];
        phase_next[CFR] = phase[CFR];
      end
    end else begin
      // Idle: rs stays high so the column sits at its reset level. A column pulled to ground
      // puts the load in triode, and the next line's lift kicks the load's slow gate filter.
      phase_next[RS]   = (count_next != 7'd0);
      phase_next[SHR]  = 1'b1;
      phase_next[CFR]  = 1'b1;
      phase_next[CM1]  = (idle_step == 2'd1);
      phase_next[CM2]  = (idle_step == 2'd3);
      phase_next[GSEL] = phase[GSEL];

      // The drivers recharge their boot capacitors only while their input is low, and their
      // pull-down leaks a held boost away within milliseconds at 85 C. rst is low in idle counts
      // 1 to 4, one count after rs, so floating diffusion never floats with its row deselected.
      phase_next[RST]  = (count_next == 7'd0) || (count_next > 7'd4) || (warm && request);
    end
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      running    <= 1'b0;
      count      <= 7'(LINE_COUNTS - 1);
      idle_step  <= '0;
      refreshes  <= '0;
      gain1_line <= 1'b0;
      waiting    <= 1'b0;
      gain1_waiting <= 1'b0;
      phase      <= IDLE_PHASE;
    end else begin
      running <= running_next;
      count   <= count_next;
      phase   <= phase_next;
      waiting <= request && warm && dip;

      // gain4 is taken with the row start, also when its line waits a count
      if (row_start && !waiting) gain1_waiting <= !gain4;
      if (accept) gain1_line <= waiting ? gain1_waiting : !gain4;

      if (!running_next) idle_step <= idle_step + 2'd1;
      else idle_step <= '0;

      if (!warm && !running_next && idle_step == 2'd2) refreshes <= refreshes + 6'd1;
    end
  end

endmodule
