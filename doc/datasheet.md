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

While no line runs, rs, rst, shr and cfr stay high and cm1 and cm2 keep alternating. After rst_n
the sequencer accepts no row start for 1.6 us, while the CMFB settles.

## Operating conditions

| Condition | Range |
|---|---|
| Supply | 1.7 to 1.9 V |
| Temperature | -20 to 85 C |
| Clock | 100 MHz, one line of 100 counts in 1 us |
| Load | 0.5 pF on each output (the ADC's sampling capacitors) |
| Column | 2.5 mm of met2 with 511 unselected rows, about 2.3 pF |

Every figure below is taken at four corners with the passives moved with the transistors: tt at
1.8 V and 27 C, ss at 1.7 V and 85 C (ss_hot), ss at 1.7 V and -20 C (ss_cold), and ff at 1.9 V
and -20 C (ff_cold). Where the specification names one corner, the figure is given there.

## Performance

All figures come from one run: `.ci/run` on a clean clone of commit fe401bc, which runs `signoff
run` on every configuration in `signoff/`. The column's rows are in `signoff/dartcol.toml`, and
`signoff sim signoff/dartcol.toml BENCH --corner C` repeats any one of them. "Extracted core"
means the column with the drawn OTA, CMFB and capacitor array simulated from their extracted
netlists (capacitance only) and every other block from its schematic with estimated wire loads.
"Model" means the real-number model, "RTL" the sequencer in Icarus, and "layout" a drawn cell
alone. The worst corner is given first and the range over the corners follows.

| Row | Limit | Figure, worst corner first | From | Command (bench) |
|---|---|---|---|---|
| function_g1_typ, function_g4_typ | at least 16 levels | 16 of 16 at tt, both gains | extracted core | cds_g1, cds_g4 |
| function_g1, function_g4 | at least 16 levels | 16 of 16 at every corner, both gains | extracted core | cds_g1, cds_g4 |
| settle | at most 200 ns | 133.85 ns at ss_hot (94.87 to 133.85) | extracted core | settle |
| settle_stretch | at most 120 ns, stretch | missed at ss_hot (133.85) and ss_cold (127.04), met at tt (110.83) and ff_cold (94.87) | extracted core | settle |
| ota_gain | at least 60 dB | 62.27 dB at ss_hot (62.27 to 63.20) | extracted core | ota_ac |
| loop_pm_g1 | at least 60 deg | 78.58 deg at ss_cold (78.58 to 82.79) | extracted core | loop_ac |
| loop_pm_g4 | at least 60 deg | 86.91 deg at ss_cold (86.91 to 87.77) | extracted core | loop_ac |
| loop_pm_reset | at least 60 deg | 78.12 deg at ss_cold (78.12 to 80.21) | extracted core | loop_ac |
| cmfb_pm | at least 45 deg | 88.52 deg at ss_hot (88.52 to 92.80), lowest of eight switch states | extracted core | cmfb_ac |
| offset_g1 | sigma at most 1 mV | 0.182 mV over 30 seeded samples at tt (mean -0.353 mV) | extracted core | offset |
| offset_g4 | sigma at most 1 mV | 0.118 mV over 30 seeded samples at tt (mean -0.353 mV) | extracted core | offset |
| read_noise | at most 300 uV | 267.76 uV at tt, an estimate from .noise and sampled kT/C | extracted core | noise |
| read_noise_stretch | at most 200 uV, stretch | missed, 267.76 uV at tt | extracted core | noise |
| inl_g1 | at most 0.5 % | 0.052 % at ff_cold (0.019 to 0.052) | extracted core | cds_g1 |
| inl_g4 | at most 0.5 % | 0.117 % at ff_cold (0.046 to 0.117) | extracted core | cds_g4 |
| power | at most 500 uW | 460.8 uW at tt | extracted core | power |
| startup | at most 5 us | 1.305 us at ss_cold (0 to 1.305) | schematic (bias) | startup |
| model_agree | at most 2 mV | 0.180 mV at tt (0.085 to 0.180) | model against extracted core | model |
| seq_bench | 0 failures | 0 | RTL | seq_tb |
| seq_reset | 0 unknown outputs | 0 | RTL | seq_tb |
| seq_route | 0 violations | 0 | routed sequencer | seq_flow |
| seq_setup_slow, seq_hold_slow | at least 0 ns | 3.468 ns and 0.403 ns | routed sequencer, ss 100 C 1.60 V | seq_flow |
| seq_setup_fast, seq_hold_fast | at least 0 ns | 5.834 ns and 0.244 ns | routed sequencer, ff -40 C 1.95 V | seq_flow |

Rows of our own:

| Row | Limit | Figure, worst corner first | From | Command (bench) |
|---|---|---|---|---|
| switch_ron | at most 4 kOhm | 2.834 kOhm at ss_cold (0.968 to 2.834) | schematic | switches |
| first_line_cm_low | at most 10 mV | 1.767 mV at tt (0.201 to 1.767) | extracted core | powerup_low |
| first_line_cm_high | at most 10 mV | 5.779 mV at ss_hot (3.415 to 5.779) | extracted core | powerup_high |
| colload_headroom | at least 0.1 V | 0.359 V at ss_hot (0.359 to 0.679) | extracted core | headroom |
| tail_headroom | at least 0.1 V | 0.326 V at ss_cold (0.326 to 0.620) | extracted core | headroom |
| gate_oxide | at most 1.95 V | 1.924 V at ff_cold (1.732 to 1.924) | extracted core | headroom |
| supply_step | at most 0.2 V/V | 0.130 V/V at ff_cold (0.098 to 0.130) | extracted core | supply |
| function_g4_ff_hot_low | at least 16 levels | 16 at ff, 1.7 V, 85 C | extracted core | cds_g4 |
| inl_g4_ff_hot_low | at most 0.5 % | 0.129 % at ff, 1.7 V, 85 C | extracted core | cds_g4 |
| lag | at most 0.1 % | missed, 1.861 % at ss_hot (1.563 to 1.861) | extracted core | lag |
| model_gain_g1 | 0.98 to 1.02 | 1.0108 at ff_cold (0.9969 to 1.0108) | model fit on the extracted amplifier | model_fit |
| model_gain_g4 | 3.92 to 4.08 | 3.9677 at ss_cold (3.9677 to 4.0273) | model fit on the extracted amplifier | model_fit |
| crosstalk | at most 200 uV | 20.5 uV at ss_hot | slice, extracted core | crosstalk |
| startup_slice | at most 5 us | 4.499 us at ss_cold (0.627 to 4.499) | schematic (bias) with four columns' loads | startup_slice |
| ota_block_gain (`signoff/ota.toml`) | at least 60 dB | 62.03 dB at ff_cold (62.03 to 64.97), OTA alone | layout | ota_block (`signoff sim signoff/ota.toml ota_block`) |
| cmfb_sense_gain (`signoff/cmfb.toml`) | at least 0.845 | 0.898 at ff_cold (0.898 to 0.934), CMFB alone | layout | sense (`signoff sim signoff/cmfb.toml sense`) |
| array_gain_error (`signoff/caparray.toml`) | at most 0.3 % | 0.193 % at ff_cold (0.150 to 0.193), array alone | layout | ratio (`signoff sim signoff/caparray.toml ratio`) |

The settle bench also prints the column's own settling time, 86.7, 104.1, 97.9 and 75.6 ns at tt,
ss_hot, ss_cold and ff_cold, and the power bench splits the 460.8 uW at tt into 126.8 uW in the
bias and vocm buffer, 54.7 uW in the column load, 4.3 uW in the drivers and 274.9 uW in the OTA
and CMFB. The offset rows judge the sigma; the mean of the samples is given beside it because no
row holds it (see the review row on the offset mean). The planted faults are all caught in the
same run: the start-up device tied off fails startup, a pixel-side array unit wired to the
reference side fails LVS, the transfer pulse one count long fails seq_bench (11 failures), and the
reference side's gain units left out at gain 1 fail model_gain_g1 (1.42 to 1.44 at every corner).

The read noise is an estimate. ngspice has no periodic noise analysis and its devices make no
noise in a transient, so the noise bench runs `.noise` in the reset and signal configurations
and adds the sampled kT/C of the capacitors that each phase leaves behind, all referred to the
column line at gain 4. The bench reference and its 1 kOhm source are printed as a separate term
and are not part of the column's figure.

| Term at gain 4, tt | uV rms at the column |
|---|---|
| reset sampling (switch kT/C and OTA noise frozen on Cin) | 208.2 |
| OTA in the signal phase | 126.3 |
| column line (follower and load) | 106.8 |
| bias | 25.7 |
| ADC sampling | 18.4 |
| read noise, root sum of squares | 267.8 |
| bench reference and its 1 kOhm source, apart | 40.9 |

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
read noise. It then runs the whole column at 8 light levels at gain 4
(`benches/model/compare.sp`), replays that run's column line into the sequencer and the model in
Icarus, and prints the largest difference of the settled samples as agree_mv. Both runs read the
column 5 ns ahead of the shr and shs edges, because the phase drivers put a spike of up to 0.65
mV on it at the edges (`doc/notes/column-edge-spike.md`).

| Corner | A1 at gain 4 | A2 at gain 4 (1/V) | v_os at gain 4, at the column (mV) | tau at gain 4 (ns) | A1 at gain 1 | A2 at gain 1 (1/V) | v_os at gain 1, at the column (mV) | tau at gain 1 (ns) | slew (V/us) | noise (uV) | agree_mv |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 1.00244 | -0.00530 | -0.243 | 12.08 | 1.00811 | -0.00727 | -0.226 | 6.58 | 48.0 | 267.8 | 0.180 |
| ss_hot | 0.99945 | -0.00307 | -0.154 | 14.61 | 1.00468 | -0.00472 | -0.132 | 7.03 | 35.1 | 277.1 | 0.141 |
| ss_cold | 0.99193 | 0.00402 | -0.025 | 13.62 | 0.99688 | 0.00244 | -0.039 | 5.91 | 32.6 | 224.3 | 0.085 |
| ff_cold | 1.00682 | -0.00900 | -0.378 | 9.95 | 1.01084 | -0.00613 | -0.368 | 5.88 | 65.0 | 261.0 | 0.175 |

The samples at the 8 levels reach 784 mV at gain 4, and the model meets the transistors within
0.18 mV at every corner against the 2 mV limit. The comparison is at gain 4 only. Gain 1 enters
the model through its own fit lines, and the model_gain_g1 row holds its gain.

The records that are too long for the transistors run on each corner's fit with `make
model-records` (`model/records.py`, results in `doc/model/records.md`): a 256-level linearity
sweep at each gain, with INL against a best-fit line, and 1000 dark rows at gain 4 with seeded
noise sized from the noise bench, whose rms is compared with that estimate.

From `make model-records` on commit dd704df:

| Corner | INL gain 1 (%) | INL gain 4 (%) | noise record (uV rms) | noise estimate (uV) | record / estimate |
|---|---|---|---|---|---|
| tt | 0.0362 | 0.0705 | 273.4 | 267.8 | 1.021 |
| ss_hot | 0.0235 | 0.0407 | 283.0 | 277.1 | 1.021 |
| ss_cold | 0.0122 | 0.0534 | 229.1 | 224.3 | 1.021 |
| ff_cold | 0.0305 | 0.1195 | 266.6 | 261.0 | 1.021 |

The noise records use the same seed at every corner, so their ratio to the estimate is the same,
2 % high, inside the 4.5 % that 1000 samples leave at two sigma.

The model's INL is that of its quadratic term alone. It lies within 0.006 % of the transistors'
16-level INL at gain 4 at every corner and within 0.022 % at gain 1, where the transistors read
a little more.

## Four-column slice

`slice4` (`spice/slice4.spice`) joins four columns to one bias and one vocm buffer. The column
wires are coupled at the 4.9 um pitch (26.6 fF per neighbour over 2.5 mm, from the Magic tech
file's met2 sidewall rule), and each column's load gate sits behind its own filter off the
shared vbcol line. `doc/slice4.md` describes it.

| Figure | Value | Corner | Command |
|---|---|---|---|
| crosstalk, largest change of a dark column's sample referred to the column | 20.5 uV (row of our own, at most 200 uV) | ss_hot | `signoff sim signoff/dartcol.toml crosstalk --corner ss_hot` |
| dark neighbours of one lit column | -13.3, -13.3 uV, and -13.5 uV on the far column | ss_hot | same |
| dark columns with two columns lit | -20.5 and -20.3 uV | ss_hot | same |
| power per column, slice over a line | 331.0 uW | ss_hot | same |
| start-up of the shared bias | 4.499 us at ss_cold (0.627 to 4.499, at most 5 us) | every corner | `signoff sim signoff/dartcol.toml startup_slice --corner C` |

The far column moves as much as the neighbours, so the crosstalk that is left comes through the
shared bias lines, not the wires. The crosstalk row runs at ss_hot alone, the larger of the two
corners looked at, because the four-column run takes about 10 minutes of a CI run. The power per
column in the slice is at ss_hot (1.7 V), so it is not comparable with the 460.8 uW at tt.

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
| setup and hold slack, ss, 100 C, 1.60 V, 5 % derate | 3.468 and 0.403 ns | routed sequencer | same |
| setup and hold slack, ff, -40 C, 1.95 V, 5 % derate | 5.834 and 0.244 ns | routed sequencer | same |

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

- Lag after an overexposed line misses its row of our own, 1.861 % of full scale at ss_hot
  against 0.1 %. Seven attempts are recorded in `doc/notes/lag-after-overexposure.md`. The cause
  is the photodiode bench model's empty node, which the transfer gate's edges drive into the
  well, so the fix is a new photodiode model.
- The stretch rows are missed: settling within 120 ns at ss_hot and ss_cold, and read noise of
  200 uV.
- The CDS, offset and lag benches read the column at the phase edges, where a spike of up to
  0.65 mV sits (`doc/notes/column-edge-spike.md`).
