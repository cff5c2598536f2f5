// Real-number model of the Dartcol column amplifier, from the column line to the ADC capacitors.
//
// While shr is high the amplifier sits in reset and its differential output returns to zero.
// When shr opens it holds the column's reset level and the gain that gsel selects, and once cfr
// has moved the feedback plates it drives its output towards the CDS value
//
//   v_target = A1 * x + A2 * x^2 + G * v_os,   x = G * (v_reset - v_col)
//
// as a single pole of time constant tau whose rate is limited to the slew rate. The ADC
// capacitors follow the output while shs is high and hold the sample from its falling edge,
// where a seeded Gaussian term of the read noise is added. Every parameter is read from a
// plusarg, so a fit made at one corner runs without recompiling; the defaults are ideal.

`timescale 1ns / 1ps

module dartcol_model (
    input  logic [8:0] phase,
    input  real        vcol,
    output real        vout,
    output real        sample,
    output logic       gain4_line
);

  localparam int RS = 0, RST = 1, TX = 2, SHR = 3, CFR = 4, GSEL = 5, SHS = 6, CM1 = 7, CM2 = 8;
  localparam real STEP_NS = 0.1;

  // fitted parameters, per gain where the circuit differs
  real a1_g4 = 1.0, a2_g4 = 0.0, vos_g4 = 0.0, tau_g4_ns = 10.0;
  real a1_g1 = 1.0, a2_g1 = 0.0, vos_g1 = 0.0, tau_g1_ns = 10.0;
  real slew_v_per_ns = 1.0;
  real noise_uv = 0.0;
  integer seed = 1;

  real gain, a1, a2, vos, tau_ns;
  real vreset, x, target, step, limit;
  logic amplifying;

  initial begin
    void'($value$plusargs("a1_g4=%f", a1_g4));
    void'($value$plusargs("a2_g4=%f", a2_g4));
    void'($value$plusargs("vos_g4=%f", vos_g4));
    void'($value$plusargs("tau_g4_ns=%f", tau_g4_ns));
    void'($value$plusargs("a1_g1=%f", a1_g1));
    void'($value$plusargs("a2_g1=%f", a2_g1));
    void'($value$plusargs("vos_g1=%f", vos_g1));
    void'($value$plusargs("tau_g1_ns=%f", tau_g1_ns));
    void'($value$plusargs("slew_v_per_ns=%f", slew_v_per_ns));
    void'($value$plusargs("noise_uv=%f", noise_uv));
    void'($value$plusargs("seed=%d", seed));
    $display("model a1_g4 = %.6f a2_g4 = %.6f vos_g4 = %.6e tau_g4_ns = %.3f", a1_g4, a2_g4, vos_g4,
             tau_g4_ns);
    $display("model a1_g1 = %.6f a2_g1 = %.6f vos_g1 = %.6e tau_g1_ns = %.3f", a1_g1, a2_g1, vos_g1,
             tau_g1_ns);
    $display("model slew_v_per_ns = %.4f noise_uv = %.2f seed = %0d", slew_v_per_ns, noise_uv, seed);

    vout = 0.0;
    sample = 0.0;
    vreset = 0.0;
    gain4_line = 1'b1;
    set_gain();
  end

  task automatic set_gain();
    gain   = gain4_line ? 4.0 : 1.0;
    a1     = gain4_line ? a1_g4 : a1_g1;
    a2     = gain4_line ? a2_g4 : a2_g1;
    vos    = gain4_line ? vos_g4 : vos_g1;
    tau_ns = gain4_line ? tau_g4_ns : tau_g1_ns;
  endtask

  // reset level and gain, held as the reset loop opens
  always @(negedge phase[SHR]) begin
    vreset = vcol;
    gain4_line = !phase[GSEL];
    set_gain();
  end

  assign amplifying = !phase[SHR] && !phase[CFR];

  // output: one pole, slew limited
  always #(STEP_NS) begin
    if (amplifying) begin
      x = gain * (vreset - vcol);
      target = a1 * x + a2 * x * x + gain * vos;
    end else begin
      target = 0.0;
    end

    step = (target - vout) * (1.0 - $exp(-STEP_NS / tau_ns));
    limit = slew_v_per_ns * STEP_NS;
    if (step > limit) step = limit;
    if (step < -limit) step = -limit;
    vout = vout + step;

    if (phase[SHS]) sample = vout;
  end

  // sample held on the ADC capacitors, with its read noise
  always @(negedge phase[SHS]) begin
    sample = vout + gain * noise_uv * 1.0e-6 * $dist_normal(seed, 0, 1_000_000) / 1.0e6;
  end

endmodule
