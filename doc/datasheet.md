# Dartcol column readout

Dartcol reads one column of 4T pixels into a differential ADC input on SKY130. Each line gives one
correlated double sample, formed in the charge domain by a pseudo-differential switched-capacitor
amplifier at a gain of 1 or 4 around a fully differential folded-cascode OTA. One input side
samples the pixel's column line and the other a bench reference, through matched MIM capacitors,
so charge injection, clock feedthrough and supply steps arrive as common mode, which a
switched-capacitor CMFB removes. A beta-multiplier bias with start-up feeds the amplifier and the
column load. A line takes 1 us at a 100 MHz clock, and the output settles to 0.1 % of an 800 mV
step within 200 ns of the transfer pulse.

The OTA, the CMFB and the 16-unit capacitor array are drawn in Magic and simulated from their
extracted netlists. The pixel, its drivers, the column load, the switches, the bias and the vocm
buffer are schematics with estimated wire loads. A SystemVerilog sequencer on sky130_fd_sc_hd
makes the phases, and a real-number SystemVerilog model of the amplifier, fitted at each corner,
carries the records that are too long for the transistors.

## Ports

| Port | Direction | Level | Function |
|---|---|---|---|
| vdd, vss | supply | 1.7 to 1.9 V | one supply for pixel, amplifier and bias |
| pd | inout | | photodiode node of the pixel |
| vref | input | near the column's reset level (0.75 V in the testbenches) | reference side input, driven through 1 kOhm |
| rs, rst, tx, shr, cfr, gsel, shs, cm1, cm2 | input | rail to rail | phases from the sequencer |
| outp, outn | output | vocm ± 0.42 V, vocm = 0.456 VDD | differential output into the ADC sampling capacitors (0.5 pF each) |
| col | inout | | column line, where the array and its wire hang |
| rst_n | input | rail to rail | the sequencer's reset, active low; while it is low the bias cell shorts the column load's gate filter, so the filter starts from the load's diode level. After power-up the row drivers' refresh just after the release lifts the column from the level it holds with the drivers unboosted and kicks the filter, so the load current and the column drift for some tens of microseconds after it. Hold it low for at least 5 us after the supply is up |

The sequencer (`rtl/sequencer.sv`) has the inputs clk (100 MHz), rst_n, row_start (one clock
wide) and gain4 (sampled with the row start), and drives the nine phases as one registered
vector. Its behaviour is described in `doc/sequencer.md`.

## Line timing

One count is 10 ns and a line is 100 counts. The phases change on the clock edge that begins the
count given.

| Phase | High from count | Low at count | Purpose |
|---|---|---|---|
| rs | 1 | 0 of the next line | row select |
| rst | 99 | 14 of the next line | pixel reset through the bootstrapped driver |
| shr | 1 | 40 | OTA inputs tied to their outputs |
| cfr | 1 | 41 | feedback plates held at vocm |
| gsel | changes at 2 | | high for gain 1, which adds three units to each Cf |
| cm1, cm2 | alternate every 2 counts from 2 to 33 | | CMFB refresh |
| shs | 20 | 65 | ADC capacitors track, the sample is taken as shs falls |
| tx | 43 | 45 | charge transfer (two counts; the photodiode empties in about 0.5 ns) |

While no line runs, rs, rst, shr and cfr stay high and cm1 and cm2 keep alternating, and every
100 counts rs drops for one count and rst for the next four, as at the start of a line. The
row drivers are bootstrapped, and a boost held high leaks away (below VDD within 100 ms at 85 C),
so this refresh is what lets a line start after an idle of any length. A row start is taken on
the next clock edge, or one edge later if it comes while the refresh holds rst low. After rst_n
the sequencer accepts no row start for 1.6 us, while the CMFB settles, and the refresh right
after the release charges the reset driver's boot capacitor before the first line.

## Operating conditions

| Condition | Range |
|---|---|
| Supply | 1.7 to 1.9 V |
| Temperature | -20 to 85 C |
| Clock | 100 MHz, one line of 100 counts in 1 us |
| Load | 0.5 pF on each output (the ADC's sampling capacitors) |
| Column | 2.5 mm of met2 with 511 unselected rows, about 2.3 pF |
| Start-up | rst_n low until at least 5 us after the supply reaches its level, the time the specification's start-up row gives the bias |

Every figure below is taken at four corners with the passives moved with the transistors: tt at
1.8 V and 27 C, ss at 1.7 V and 85 C (ss_hot), ss at 1.7 V and -20 C (ss_cold), and ff at 1.9 V
and -20 C (ff_cold). Where the specification names one corner, the figure is given there.

## Performance

All figures come from one run: `.ci/run` on a clean clone of commit 67b9956, which runs `signoff
run` on every configuration in `signoff/`. The column's rows are in `signoff/dartcol.toml`, and
`signoff sim signoff/dartcol.toml BENCH --corner C` repeats any one of them. "Extracted core"
means the column with the drawn OTA, CMFB and capacitor array simulated from their extracted
netlists (capacitance only) and every other block from its schematic with estimated wire loads.
"Model" means the real-number model, "RTL" the sequencer in Icarus, and "layout" a drawn cell
alone. The worst corner is given first and the range over the corners follows; the margin is the
worst corner's distance to the limit.

| Row | Limit | Figure, worst corner first | Margin | From | Command (bench) |
|---|---|---|---|---|---|
| function_g1_typ, function_g4_typ | at least 16 levels | 16 of 16 at tt, both gains | all levels | extracted core | cds_g1, cds_g4 |
| function_g1, function_g4 | at least 16 levels | 16 of 16 at every corner, both gains | all levels | extracted core | cds_g1, cds_g4 |
| settle | at most 200 ns | 116.12 ns at ss_hot (80.24 to 116.12) | 83.9 ns | extracted core | settle |
| settle_stretch | at most 120 ns, stretch | 116.12 ns at ss_hot (80.24 to 116.12), met | 3.9 ns | extracted core | settle |
| ota_gain | at least 60 dB | 62.44 dB at ss_hot (62.44 to 63.50) | 2.44 dB | extracted core | ota_ac |
| loop_pm_g1 | at least 60 deg | 78.66 deg at ss_cold (78.66 to 83.47) | 18.7 deg | extracted core | loop_ac |
| loop_pm_g4 | at least 60 deg | 87.66 deg at ss_cold (87.66 to 88.80) | 27.7 deg | extracted core | loop_ac |
| loop_pm_reset | at least 60 deg | 78.13 deg at ss_cold (78.13 to 80.83) | 18.1 deg | extracted core | loop_ac |
| cmfb_pm | at least 45 deg | 89.92 deg at ss_hot (89.92 to 94.96), lowest of eight switch states | 44.9 deg | extracted core | cmfb_ac |
| offset_g1 | sigma at most 1 mV | 0.178 mV over 30 seeded samples at tt (mean -0.406 mV) | 0.82 mV | extracted core | offset |
| offset_g4 | sigma at most 1 mV | 0.117 mV over 30 seeded samples at tt (mean -0.398 mV) | 0.88 mV | extracted core | offset |
| read_noise | at most 300 uV | 271.62 uV at tt, an estimate from .noise and sampled kT/C | 28.4 uV | extracted core | noise |
| read_noise_stretch | at most 200 uV, stretch | missed, 271.62 uV at tt | -71.6 uV | extracted core | noise |
| inl_g1 | at most 0.5 % | 0.069 % at ff_cold (0.025 to 0.069) | 0.43 % | extracted core | cds_g1 |
| inl_g4 | at most 0.5 % | 0.153 % at ff_cold (0.044 to 0.153) | 0.35 % | extracted core | cds_g4 |
| power | at most 500 uW | 491.6 uW at tt | 8.4 uW | extracted core | power |
| startup | at most 5 us | 0.846 us at ss_cold (0 to 0.846) | 4.15 us | schematic (bias) | startup |
| model_agree | at most 2 mV | 0.180 mV at ff_cold (0.087 to 0.180), larger of gains 1 and 4 | 1.82 mV | model against extracted core | model |
| seq_bench | 0 failures | 0 | | RTL | seq_tb |
| seq_reset | 0 unknown outputs | 0 | | RTL | seq_tb |
| seq_route | 0 violations | 0 | | routed sequencer | seq_flow |
| seq_setup_slow, seq_hold_slow | at least 0 ns | 3.084 ns and 0.449 ns | 0.449 ns | routed sequencer, ss 100 C 1.60 V | seq_flow |
| seq_setup_fast, seq_hold_fast | at least 0 ns | 5.813 ns and 0.251 ns | 0.251 ns | routed sequencer, ff -40 C 1.95 V | seq_flow |

Rows of our own:

| Row | Limit | Figure, worst corner first | Margin | From | Command (bench) |
|---|---|---|---|---|---|
| switch_ron | at most 4 kOhm | 2.834 kOhm at ss_cold (0.968 to 2.834) | 1.17 kOhm | schematic | switches |
| first_line_cm_low | at most 10 mV | 5.589 mV at ss_cold (2.689 to 5.589) | 4.41 mV | extracted core | powerup_low |
| first_line_cm_high | at most 10 mV | 5.765 mV at ss_cold (1.780 to 5.765) | 4.24 mV | extracted core | powerup_high |
| first_line_sample | at most 0.1 % | missed, 1.466 % at ff_cold (0.010 % at tt, 1.424 % at ss_hot, 1.090 % at ss_cold) | -1.37 % | extracted core | powerup_low |
| first_line_readout | at most 0.1 % | 0.051 % at ff_cold (0.032 to 0.051) | 0.049 % | extracted core | powerup_low |
| idle_first_line | at most 0.1 % | 0.00003 % at ss_hot, the first line after a long idle against the same line after 100 ns of idle | 0.1 % | extracted core | idle |
| idle_first_line_ff_hot_low | at most 0.1 % | 0.00007 % at ff, 1.7 V, 85 C | 0.1 % | extracted core | idle |
| colload_headroom | at least 0.1 V | 0.302 V at ss_hot (0.302 to 0.635) | 0.20 V | extracted core | headroom |
| tail_headroom | at least 0.1 V | 0.303 V at ss_cold (0.303 to 0.594) | 0.20 V | extracted core | headroom |
| gate_oxide | at most 1.95 V | 1.925 V at ff_cold (1.731 to 1.925) | 25 mV | extracted core | headroom |
| supply_step | at most 0.2 V/V | 0.134 V/V at ff_cold (0.104 to 0.134) | 0.066 V/V | extracted core | supply |
| function_g4_ff_hot_low | at least 16 levels | 16 at ff, 1.7 V, 85 C | all levels | extracted core | cds_g4 |
| inl_g4_ff_hot_low | at most 0.5 % | 0.147 % at ff, 1.7 V, 85 C | 0.35 % | extracted core | cds_g4 |
| lag | at most 0.1 % | missed, 3.603 % at ss_hot (3.384 to 3.603) | -3.50 % | extracted core | lag |
| repeatability | at most 0.5 mV | missed, 20.08 mV at ss_hot (16.87 to 20.08) | -19.6 mV | extracted core | repeat |
| model_gain_g1 | 0.98 to 1.02 | 1.0110 at ff_cold (0.9969 to 1.0110) | 0.009 | model fit on the extracted amplifier | model_fit |
| model_gain_g4 | 3.92 to 4.08 | 3.9685 at ss_cold (3.9685 to 4.0269) | 0.049 | model fit on the extracted amplifier | model_fit |
| vocm_loop_pm | at least 60 deg | 89.99 deg at ff_cold (89.99 to 90.63), lower of the reset and amplify loads | 30.0 deg | schematic (bias, vocm buffer) | vocm_loop |
| crosstalk | at most 200 uV | 12.85 uV at ss_hot | 187 uV | slice, extracted core | crosstalk |
| startup_slice | at most 5 us | 3.333 us at ss_cold (0.847 to 3.333) | 1.67 us | schematic (bias) with four columns' loads | startup_slice |
| ota_block_gain (`signoff/ota.toml`) | at least 60 dB | 62.03 dB at ff_cold (62.03 to 64.97), OTA alone | 2.03 dB | layout | ota_block (`signoff sim signoff/ota.toml ota_block`) |
| cmfb_sense_gain (`signoff/cmfb.toml`) | at least 0.845 | 0.898 at ff_cold (0.898 to 0.934), CMFB alone | 0.053 | layout | sense (`signoff sim signoff/cmfb.toml sense`) |
| array_gain_error (`signoff/caparray.toml`) | at most 0.3 % | 0.193 % at ff_cold (0.150 to 0.193), array alone | 0.107 % | layout | ratio (`signoff sim signoff/caparray.toml ratio`) |

Rows with little to spare: settle_stretch (3.9 ns at ss_hot), power (8.4 uW at tt), gate_oxide
(25 mV at ff_cold), ota_gain and ota_block_gain (about 2 dB), and the model_gain rows (the fits
use about half of their 2 %).

The settle bench prints, beside each settling time, the column's own settling time (the column
line within 0.1 % of its own step, from the tx edge), the gain-4 loop's time constant, fitted as
one pole that follows the column, and the share of the column's remaining error that floating
diffusion carries 5 ns after tx closes:

| Corner | settle (ns) | column's own settling (ns) | loop time constant (ns) | FD follow ratio |
|---|---|---|---|---|
| tt | 94.34 | 73.36 | 9.47 | 0.077 |
| ss_hot | 116.12 | 89.92 | 11.93 | 0.076 |
| ss_cold | 108.10 | 82.32 | 11.49 | 0.078 |
| ff_cold | 80.24 | 64.00 | 7.41 | 0.080 |

The power bench splits the 491.6 uW at tt into 76.4 uW in the bias and vocm buffer, 81.4 uW in
the column load (45 uA), 4.4 uW in the drivers and 329.5 uW in the OTA and CMFB. The bias lines
are mirrored at 1:7.5 to 1:15, which gave the OTA and the load the current that settle_stretch
needed (note on the settle stretch row).

The offset rows judge the sigma; the mean of the samples is given beside it because no row holds
it (see the review row on the offset mean).

The first line after an unpowered start (10 us supply ramp, rst_n released 5 us after it, 0.3 of
full-scale light on every line, gain 4) is judged against the third line in two ways. Its sample
as read (first_line_sample) meets 0.1 % at tt only: the photodiode bench model's transfer-gate
source starts at the level it rests at between lines at tt, and rests at 0.431 to 0.530 V over
the corners, so the first transfer gives floating diffusion 2.1 to 3.2 % more or less charge at
the other corners. Scaled by each line's floating diffusion swing (first_line_readout), which
leaves what the bias, drivers, load and amplifier add, the first line is within 0.051 % at every
corner. The vocm buffer's follower returns to within 1 mV of vocm 26.6 to 50.6 ns after a plate
from 0.4 or 1.2 V lands on it (50.6 ns at ss_cold), printed by the vocm_loop bench beside its
margin.

The planted faults are all caught in the same run: the start-up device tied off fails startup,
a pixel-side array unit wired to the reference side fails LVS, the transfer pulse one count long
fails seq_bench (12 failures), the reference side's gain units left out at gain 1 fail
model_gain_g1 (1.418 to 1.438 at every corner), and the bias cell's fast-start switch left open
fails first_line_readout (0.300 to 0.356 %).

The read noise is an estimate. ngspice has no periodic noise analysis and its devices make no
noise in a transient, so the noise bench runs `.noise` in the reset and signal configurations
and adds the sampled kT/C of the capacitors that each phase leaves behind, all referred to the
column line at gain 4. The bench reference and its 1 kOhm source are printed as a separate term
and are not part of the column's figure.

| Term at gain 4, tt | uV rms at the column |
|---|---|
| reset sampling (switch kT/C and OTA noise frozen on Cin) | 208.9 |
| OTA in the signal phase | 127.3 |
| column line (follower and load) | 113.7 |
| bias | 25.8 |
| ADC sampling | 18.4 |
| read noise, root sum of squares | 271.6 |
| bench reference and its 1 kOhm source, apart | 42.8 |

The stretch row of 200 uV is missed. Its largest term falls only with a lower OTA noise factor or
a larger unit capacitor, and a unit large enough for 200 uV (about 2.25 times its area) adds some
33 ns to settling at ss_hot; the analysis and the four attempts are in the note on the read-noise
stretch row.

## Real-number model

`model/dartcol_model.sv` models the column amplifier from the column line to the ADC
capacitors. When shr opens it holds the column's reset level and the gain that gsel selects, and
once cfr has moved the feedback plates it drives its differential output towards

    v_target = A1 x + A2 x^2 + G v_os,    x = G (v_reset - v_col)

as one pole of time constant tau whose rate is limited to the slew rate. The ADC capacitors
follow the output while shs is high and hold the sample when it falls, with a seeded Gaussian
read-noise term. Each parameter is a plusarg.

The `model` bench (`benches/model.py`) fits the parameters at each corner from two block
simulations on the same cells as every other bench: the column amplifier alone, driven through
2.2 kOhm by a source that steps the column by 0, half and full scale at each gain
(`benches/model/fit.sp`), for A1, A2, v_os, tau and the slew rate, and the noise deck for the
read noise. It then runs the whole column at 8 light levels at gain 4 and at gain 1
(`benches/model/compare.sp`, `benches/model/compare_g1.sp`), replays each run's column line into
the sequencer and the model in Icarus, and prints the largest difference of the settled samples
at each gain and the larger of the two as agree_mv. Both runs read the
column 5 ns ahead of the shr and shs edges, because the phase drivers put a spike of up to 0.65
mV on it at the edges (`doc/notes/column-edge-spike.md`).

| Corner | A1 at gain 4 | A2 at gain 4 (1/V) | v_os at gain 4, at the column (mV) | tau at gain 4 (ns) | A1 at gain 1 | A2 at gain 1 (1/V) | v_os at gain 1, at the column (mV) | tau at gain 1 (ns) | slew (V/us) | noise (uV) | agree at gain 4 / gain 1 (mV) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 1.00250 | -0.00540 | -0.238 | 10.47 | 1.00814 | -0.00727 | -0.226 | 5.74 | 48.0 | 271.6 | 0.164 / 0.026 |
| ss_hot | 0.99949 | -0.00330 | -0.145 | 12.68 | 1.00468 | -0.00469 | -0.133 | 6.04 | 35.2 | 281.5 | 0.113 / 0.019 |
| ss_cold | 0.99213 | 0.00396 | -0.033 | 11.81 | 0.99688 | 0.00252 | -0.039 | 5.00 | 36.1 | 227.2 | 0.087 / 0.017 |
| ff_cold | 1.00672 | -0.00878 | -0.374 | 8.65 | 1.01097 | -0.00635 | -0.375 | 4.89 | 65.0 | 264.0 | 0.180 / 0.054 |

The model's samples at the 8 levels reach 754 to 765 mV at gain 4 and 286 to 291 mV at gain 1
over the corners, and the model meets the transistors
within 0.180 mV at gain 4 and 0.054 mV at gain 1 at every corner, against the 2 mV limit (clean-clone
CI run of 67b9956).

The records that are too long for the transistors run on each corner's fit with `make
model-records` (`model/records.py`, results in `doc/model/records.md`): a 256-level linearity
sweep at each gain, with INL against a best-fit line, and 1000 dark rows at gain 4 with seeded
noise sized from the noise bench, whose rms is compared with that estimate.

From `make model-records` on commit efa4c7f:

| Corner | INL gain 1 (%) | INL gain 4 (%) | noise record (uV rms) | noise estimate (uV) | record / estimate |
|---|---|---|---|---|---|
| tt | 0.0362 | 0.0717 | 277.4 | 271.6 | 1.021 |
| ss_hot | 0.0234 | 0.0438 | 287.5 | 281.5 | 1.021 |
| ss_cold | 0.0125 | 0.0525 | 232.0 | 227.2 | 1.021 |
| ff_cold | 0.0296 | 0.1176 | 269.6 | 264.0 | 1.021 |

The noise records use the same seed at every corner, so their ratio to the estimate is the same,
2 % high, inside the 4.5 % that 1000 samples leave at two sigma.

The model's INL is that of its quadratic term alone. Against the transistors' 16-level INL in
the CI run above (67b9956) the records of efa4c7f lie within 0.035 % at gain 4 (0.1176 against
0.1525 % at ff_cold) and within 0.039 % at gain 1, where the transistors read more. Their 16-level
residuals are a line-to-line scatter of up to 0.21 mV with no curvature, about the size of the
spike on the column at the phase edges where the CDS benches read it (note on the column edge
spike).

## Four-column slice

`slice4` (`spice/slice4.spice`) joins four columns to one bias and one vocm buffer. The column
wires are coupled at the 4.9 um pitch (26.6 fF per neighbour over 2.5 mm, from the Magic tech
file's met2 sidewall rule), and each column's load gate sits behind its own filter off the
shared vbcol line. The slice takes rst_n for its shared bias cell, as dartcol does.
`doc/slice4.md` describes it.

| Figure | Value | Corner | Command |
|---|---|---|---|
| crosstalk, largest change of a dark column's sample referred to the column | 12.85 uV (row of our own, at most 200 uV) | ss_hot | `signoff sim signoff/dartcol.toml crosstalk --corner ss_hot` |
| dark columns with column 1 lit | 12.85 and 12.50 uV on the neighbours, 12.63 uV on the far column | ss_hot | same |
| dark columns with columns 1 and 3 lit | 7.65 and 7.45 uV | ss_hot | same |
| power per column, slice over a line | 368.7 uW | ss_hot | same |
| start-up of the shared bias | 3.333 us at ss_cold (0.847 to 3.333, at most 5 us) | every corner | `signoff sim signoff/dartcol.toml startup_slice --corner C` |

The far column moves as much as the neighbours, so the crosstalk that is left comes through the
shared bias lines, not the wires. The crosstalk row runs at ss_hot alone, the larger of the two
corners looked at, because the four-column run takes about 10 minutes of a CI run. The power per
column in the slice is at ss_hot (1.7 V), so it is not comparable with the 491.6 uW at tt.

## Sequencer

The sequencer goes through the kit's stock OpenROAD flow on sky130_fd_sc_hd at 100 MHz by one
script (`flow/seq_flow.sh`, described in `doc/sequencer-flow.md`), and is timed one corner at a
time with the routed parasitics and a 5 % derate. Its self-checking testbench and reset test run
in Icarus (`tb/`, described in `doc/sequencer.md`).

| Figure | Value | From | Command |
|---|---|---|---|
| failures in the self-checking testbench | 0 | RTL in Icarus | `signoff sim signoff/dartcol.toml seq_tb --corner tt` |
| unknown outputs after reset | 0 | RTL in Icarus | same |
| routing violations | 0 | routed sequencer | `signoff sim signoff/dartcol.toml seq_flow --corner tt` |
| setup and hold slack, ss, 100 C, 1.60 V, 5 % derate | 3.084 and 0.449 ns | routed sequencer | same |
| setup and hold slack, ff, -40 C, 1.95 V, 5 % derate | 5.813 and 0.251 ns | routed sequencer | same |

## Layout

The OTA, the CMFB and the capacitor array are drawn by short Magic scripts (`layout/*.tcl`) with
the kit's device generators. Each has a configuration of kind analog that checks DRC, LVS against
its schematic and one row of its own on the extracted cell.

| Cell | Area | Extracted wiring | DRC, LVS | Configuration |
|---|---|---|---|---|
| ota | 4270 um2 (80.7 x 53.0 um) | 544 fF | clean, match | `signoff/ota.toml` |
| cmfb | 1130 um2 (39.5 x 28.6 um) | 105 fF | clean, match | `signoff/cmfb.toml` |
| caparray | 10043 um2 (97.3 x 103.2 um) | 429 fF | clean, match | `signoff/caparray.toml` |

All three configurations end SIGNOFF PASS in the run above.

![OTA](layout-ota.png) ![CMFB](layout-cmfb.png) ![capacitor array](layout-caparray.png)

## Curves

The plots are made by `make plots` (`doc/plots.py`) from the run above.

![settling at gain 4](plots/settling-g4.png)

![CDS transfer and INL](plots/cds-transfer.png)

![noise breakdown](plots/noise-breakdown.png)

## Open items

The column's configuration ends SIGNOFF OPEN, which is not a sign-off: everything that failed
is in `signoff/pending`.

- Lag after an overexposed line misses its row of our own, 3.60 % of full scale at ss_hot
  against 0.1 %, and the repeatability row misses by 16.9 to 20.1 mV against 0.5 mV. Both come
  from the photodiode bench model's transfer-gate source, an n+ junction that ends each transfer
  in the gate's subthreshold tail and keeps what the last line's photocurrent left on it. Ten
  attempts are recorded in `doc/notes/lag-after-overexposure.md`. tx high for two counts, which
  settle_stretch needed, about doubled both (`doc/notes/tx-two-counts.md`). The lag and repeat
  benches also change their light at typed instants (x.371 us) that fall 8.3 ns after tx closes
  with two counts, so each line collects 8.3 ns of the line before's light: about 1.7 % of full
  scale in the dark line after the twice-full-scale one, by the photodiode model's charge rate.
  No run has yet separated that share from the figures above.
- The first line after an unpowered start reads within 0.1 % at tt, but 1.1 to 1.5 % off at the
  other corners, from the same node's starting level; the readout's own part is within 0.051 %
  (`doc/notes/first-line-boot-capacitor.md`).
- The read-noise stretch row is missed, 271.6 uV against 200 uV
  (`doc/notes/read-noise-stretch.md`).
- The CDS, offset and lag benches read the column at the phase edges, where a spike of up to
  0.65 mV sits (`doc/notes/column-edge-spike.md`).
