# Dartcol

Dartcol is the column readout of a high-speed machine-vision image sensor on SKY130. It takes one
column of 4T pixels to a differential ADC input through a pseudo-differential switched-capacitor
amplifier that does correlated double sampling in the charge domain, at a gain of 1 or 4. The
pixel side and a reference side are built from the same capacitors and switches, so charge
injection, clock feedthrough and supply steps arrive as common mode, which the CMFB removes. The
reset phase stores the OTA offset on both the input and the feedback capacitors, so the sample
carries neither the pixel's reset level nor the OTA's offset. The target is 0.1 % settling within
200 ns, so a line can be read in about a microsecond.

## Block diagram

```
 photodiode ── pixel4t ──┬── col ── Cin 4Cu ──┬── inn ──┐
 (testbench)  rst rs tx  │                    ├─ Cf ─┬──┤ OTA ├── otap ── shs ── outp ── ADC (testbench)
              rstdrv rsdrv colload            └─ shr │  │(FC) │
                         column wire (testbench)      └─ cfr: Cf plate to vocm in reset, to otap after
 vref (testbench) ────────────────── Cin 4Cu ──┬── inp ──────┤     ├── otan ── shs ── outn ── ADC
                                               ├─ Cf, cfr ───┤     │
                                               └─ shr ───────┴──┬──┘
                                        cmfb (cm1 cm2) ── vcmfb ┘
 bias: beta multiplier with start-up, every bias voltage; vocmbuf: vocm = 4/9 VDD
 sequencer (clk rst_n row_start gain4) ── rs rst tx shr cfr gsel shs cm1 cm2 ── phasedrv
```

| Cell | View | Contents |
|---|---|---|
| pixel4t | xschem | 4T pixel for a 4.9 um pitch: TX nfet_01v8 0.8/0.5, RST, SF and RS nfet_01v8_lvt (0.42/0.15, 1.5/0.15, 1.5/0.15), FD capacitor |
| rstdrv | xschem | bootstrapped reset driver |
| rsdrv | xschem | bootstrapped row-select driver, row line about 0.43 V above VDD |
| colload | xschem | nfet_01v8 sink, 60/2 in 4 um fingers, 45 uA |
| ota | xschem, drawn | folded cascode with a pfet_01v8_lvt input pair, n-well on the tail (`layout/ota.tcl`) |
| cmfb | xschem, drawn | switched-capacitor CMFB, Cc and Cs 103 fF each (`layout/cmfb.tcl`) |
| caparray | xschem, drawn | 16 units of cap_mim_m3_1, 10 x 10 um, common centroid in a dummy ring (`layout/caparray.tcl`) |
| scswitch | xschem | lvt transmission gate |
| phasedrv | xschem | two inverters giving each phase and its complement |
| bias | xschem | beta multiplier on res_high_po with start-up, bias diodes and line filters, vocm divider, and a switch that shorts the column load's gate filter while rst_n is low |
| vocmbuf | xschem | vocm loop amplifier and class-AB follower |
| colamp | SPICE (`spice/colamp.spice`) | OTA, CMFB, capacitor array, switches and drivers |
| dartcol | SPICE (`spice/dartcol.spice`) | bias, vocm buffer, pixel with its drivers, load and column amplifier |
| loadfilter | xschem | the gate filter of each column load in the slice: about 1 MOhm of res_high_po and a 24 x 24 um MIM |
| slice4 | SPICE (`spice/slice4.spice`) | four columns (`column`, the column without its bias) on one bias and vocm buffer, each column load behind its own gate filter (loadfilter) |
| sequencer | SystemVerilog (`rtl/sequencer.sv`) | line counter and phase decoder, run in ngspice through d_cosim and Icarus, and taken through the kit's OpenROAD flow on sky130_fd_sc_hd (`flow/`) |
| dartcol_model | SystemVerilog (`model/dartcol_model.sv`) | real-number model of the column amplifier, fitted at each corner by the `model` bench |

The three drawn cells are placed by short Magic scripts with the kit's own device generators and
wired by hand. Each has a configuration of kind analog of its own (`signoff/ota.toml`,
`signoff/cmfb.toml`, `signoff/caparray.toml`) that runs DRC, LVS and one row on the extracted
cell alone, and `signoff/dartcol.toml` names their layouts, so every column bench simulates the
extracted netlists (capacitance only). Their floorplans and matching are described in
`doc/layout-ota.md` and `doc/layout-caps.md`.

The datasheet, `doc/datasheet.md`, gives the ports, the line timing and every figure with its
limit, worst corner, source and command. The sequencer, its testbench and its flow are described
in `doc/sequencer.md` and `doc/sequencer-flow.md`, and the slice in `doc/slice4.md`.

![OTA](doc/layout-ota.png) ![CMFB](doc/layout-cmfb.png) ![capacitor array](doc/layout-caparray.png)

## Results

Every figure below comes from one run: `.ci/run` on a clean clone of commit 67b9956 on
2026-12-26, which took 27 min 7 s on 8 cores (user time 185 minutes) and runs `signoff run` on
every configuration in `signoff/`. The corners are tt (1.8 V, 27 C), ss_hot (ss, 1.7 V, 85 C),
ss_cold (ss, 1.7 V, -20 C) and ff_cold (ff, 1.9 V, -20 C). "Extracted core" means the column with
the drawn OTA, CMFB and capacitor array simulated from their extracted netlists (capacitance only)
and the other blocks from their schematics with estimated wire loads. The margin is the worst corner's distance
to the limit, and in brackets as a share of the limit; a row with less than about 5 % to spare is
marked "just met", because a small change can lose it. The datasheet (`doc/datasheet.md`) gives
the same figures with the command behind each, and the curves.

| Row | Limit | Figure, worst corner (range) | Margin | From | Status |
|---|---|---|---|---|---|
| function_g1_typ, function_g4_typ | at least 16 levels | 16 at tt | all 16 levels read | extracted core | met |
| function_g1, function_g4 | at least 16 levels | 16 at every corner | all 16 levels read | extracted core | met |
| settle | at most 200 ns | 116.12 ns at ss_hot (80.24 to 116.12) | 83.9 ns (42 %) | extracted core | met |
| settle_stretch | at most 120 ns | 116.12 ns at ss_hot (80.24 to 116.12) | 3.9 ns (3.2 %) | extracted core | stretch, met, just met |
| ota_gain | at least 60 dB | 62.44 dB at ss_hot (62.44 to 63.50) | 2.44 dB (4.1 %) | extracted core | met, just met |
| loop_pm_g1 | at least 60 deg | 78.66 deg at ss_cold (78.66 to 83.47) | 18.7 deg (31 %) | extracted core | met |
| loop_pm_g4 | at least 60 deg | 87.66 deg at ss_cold (87.66 to 88.80) | 27.7 deg (46 %) | extracted core | met |
| loop_pm_reset | at least 60 deg | 78.13 deg at ss_cold (78.13 to 80.83) | 18.1 deg (30 %) | extracted core | met |
| cmfb_pm | at least 45 deg | 89.92 deg at ss_hot (89.92 to 94.96) | 44.9 deg (100 %) | extracted core | met |
| offset_g1 | sigma at most 1 mV | 0.178 mV, 30 samples at tt (mean -0.406 mV) | 0.82 mV (82 %) | extracted core | met |
| offset_g4 | sigma at most 1 mV | 0.117 mV, 30 samples at tt (mean -0.398 mV) | 0.88 mV (88 %) | extracted core | met |
| read_noise | at most 300 uV | 271.62 uV at tt, an estimate from .noise and sampled kT/C | 28.4 uV (9.5 %) | extracted core | met |
| read_noise_stretch | at most 200 uV | 271.62 uV at tt | -71.6 uV | extracted core | stretch, missed (analysis and attempts in `doc/notes/read-noise-stretch.md`) |
| inl_g1 | at most 0.5 % | 0.069 % at ff_cold (0.025 to 0.069) | 0.43 % (86 %) | extracted core | met |
| inl_g4 | at most 0.5 % | 0.153 % at ff_cold (0.044 to 0.153) | 0.35 % (69 %) | extracted core | met |
| power | at most 500 uW | 491.6 uW at tt | 8.4 uW (1.7 %) | extracted core | met, just met |
| startup | at most 5 us | 0.846 us at ss_cold (0 to 0.846) | 4.15 us (83 %) | schematic (bias) | met |
| model_agree | at most 2 mV | 0.180 mV at ff_cold (0.087 to 0.180), larger of gains 1 and 4 | 1.82 mV (91 %) | model against extracted core | met |
| seq_bench, seq_reset | 0 | 0 failures, 0 unknown outputs | | RTL | met |
| seq_route | 0 | 0 violations | | routed sequencer | met |
| seq_setup_slow, seq_hold_slow | at least 0 ns | 3.084 and 0.449 ns | 0.449 ns of hold | routed sequencer | met |
| seq_setup_fast, seq_hold_fast | at least 0 ns | 5.813 and 0.251 ns | 0.251 ns of hold | routed sequencer | met |
| switch_ron (own) | at most 4 kOhm | 2.834 kOhm at ss_cold | 1.17 kOhm (29 %) | schematic | met |
| first_line_cm_low (own) | at most 10 mV | 5.589 mV at ss_cold (2.689 to 5.589) | 4.41 mV (44 %) | extracted core | met |
| first_line_cm_high (own) | at most 10 mV | 5.765 mV at ss_cold (1.780 to 5.765) | 4.24 mV (42 %) | extracted core | met |
| first_line_sample (own) | at most 0.1 % | 1.466 % at ff_cold (0.010 at tt to 1.466) | -1.37 % | extracted core | missed at ss_hot, ss_cold and ff_cold, in `signoff/pending` |
| first_line_readout (own) | at most 0.1 % | 0.051 % at ff_cold (0.032 to 0.051) | 0.049 % (49 %) | extracted core | met |
| idle_first_line (own) | at most 0.1 % | 0.00003 % at ss_hot, first line after a long idle against one after 100 ns | 0.1 % (100 %) | extracted core | met |
| idle_first_line_ff_hot_low (own) | at most 0.1 % | 0.00007 % at ff, 1.7 V, 85 C | 0.1 % (100 %) | extracted core | met |
| colload_headroom (own) | at least 0.1 V | 0.302 V at ss_hot (0.302 to 0.635) | 0.20 V | extracted core | met |
| tail_headroom (own) | at least 0.1 V | 0.303 V at ss_cold (0.303 to 0.594) | 0.20 V | extracted core | met |
| gate_oxide (own) | at most 1.95 V | 1.925 V at ff_cold (1.731 to 1.925) | 25 mV (1.3 %) | extracted core | met, just met |
| supply_step (own) | at most 0.2 V/V | 0.134 V/V at ff_cold (0.104 to 0.134) | 0.066 V/V (33 %) | extracted core | met |
| function_g4_ff_hot_low, inl_g4_ff_hot_low (own) | 16 levels, 0.5 % | 16 levels, 0.147 % at ff, 1.7 V, 85 C | 0.35 % (71 %) | extracted core | met |
| model_gain_g1 (own) | 0.98 to 1.02 | 1.0110 at ff_cold (0.9969 to 1.0110) | 0.009 (0.9 %) | model fit on the extracted amplifier | met, just met |
| model_gain_g4 (own) | 3.92 to 4.08 | 3.9685 at ss_cold (3.9685 to 4.0269) | 0.049 (1.2 %) | model fit on the extracted amplifier | met, just met |
| vocm_loop_pm (own) | at least 60 deg | 89.99 deg at ff_cold (89.99 to 90.63) | 30.0 deg (50 %) | schematic (vocm buffer) | met |
| crosstalk (own) | at most 200 uV | 12.85 uV at ss_hot | 187 uV (94 %) | slice, extracted core | met |
| startup_slice (own) | at most 5 us | 3.333 us at ss_cold (0.847 to 3.333) | 1.67 us (33 %) | schematic (bias), four columns' loads | met |
| lag (own) | at most 0.1 % | 3.603 % at ss_hot (3.384 to 3.603) | -3.50 % | extracted core | missed, in `signoff/pending` |
| repeatability (own) | at most 0.5 mV | 20.08 mV at ss_hot (16.87 to 20.08) | -19.6 mV | extracted core | missed, in `signoff/pending` |
| ota_block_gain (own, `signoff/ota.toml`) | at least 60 dB | 62.03 dB at ff_cold (62.03 to 64.97) | 2.03 dB (3.4 %) | layout | met, just met |
| cmfb_sense_gain (own, `signoff/cmfb.toml`) | at least 0.845 | 0.898 at ff_cold (0.898 to 0.934) | 0.053 (6.2 %) | layout | met |
| array_gain_error (own, `signoff/caparray.toml`) | at most 0.3 % | 0.193 % at ff_cold (0.150 to 0.193) | 0.107 % (36 %) | layout | met |
| DRC and LVS of ota, cmfb, caparray | clean, match | clean, match | | layout | met |

The model_gain rows hold the fitted gain within 2 % of its capacitor ratio, and the fits at
ff_cold (gain 1, 1.1 % high) and ss_cold (gain 4, 0.8 % low) use about half of that. The power row has 8.4 uW left at tt after the OTA and the column load took the current
that the bias lines gave back for settle_stretch (note on the settle stretch row).

All five planted faults were caught in the same run: the start-up device tied off fails startup,
a pixel-side array unit wired to the reference side fails LVS, a transfer pulse one count long
fails seq_bench (12 failures), the reference side's gain units left out at gain 1 fail
model_gain_g1 (1.418 to 1.438), and the bias cell's fast-start switch left open fails
first_line_readout (0.300 to 0.356 %). The three drawn cells' configurations end SIGNOFF PASS. The
column's ends SIGNOFF OPEN, which is not a sign-off: what failed (lag, repeatability and
first_line_sample) is in `signoff/pending`, with the figures, causes and attempts.

The model's long records (`make model-records`, `doc/model/records.md`, run on efa4c7f: model
INL at most 0.118 %, the noise record 2.1 % over the estimate) and the crossings of the specification's ranges that CI does not run (`make crossings`,
`doc/crossings/`, from commit cd941ba: settle 77.97 to 112.94 ns, so settle_stretch holds at all
four crossings, and gate_oxide 1.9281 V at ss, 1.9 V, 85 C) are kept apart from this run.

## Running it

The project needs the SKY130 PDK (`PDK_ROOT`, `PDK=sky130A`), ngspice 45 with its Icarus
co-simulation library, Icarus Verilog, xschem, Magic, netgen, KLayout, OpenROAD and Yosys with the
OpenROAD flow scripts (`FLOW_HOME`), Python 3 and `signoff`, the sign-off tool the
project is judged by. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means
that everything that failed is on the pending list, `signoff/pending`.

The main job, the 16-level CDS pattern at typical at both gains, printing every level:

```
make pattern
```

The tests, as CI runs them (our own tests, `signoff run` on every configuration in `signoff/`,
then the pending list):

```
make test
```

`.ci/run` installs what these need and then runs `make test`. The run of `.ci/run` behind the
table above took 27 min 7 s on 8 cores, nearly all of it in `signoff run signoff/dartcol.toml`.
The length follows the machine's speed: the same benches took 16 min 20 s (user time 102
minutes, against 185 here) for commit efa4c7f, and 26 min 54 s and 31 min 0 s for 2dd2f8c. While working, run one
bench at one corner, for example
`signoff sim signoff/dartcol.toml settle --corner tt`.

The crossings of the specification's ranges that CI does not run (fast process at 1.7 V and
85 C, slow process at 1.9 V and 85 C, and the passives against the transistors) are run once,
outside CI, by

```
make crossings
```

which runs each block's shortest bench at those four corners through `sweeps/crossings.toml` and
keeps signoff's own table and log of the run in `doc/crossings/`, failures included.

The model's long records (the 256-level linearity sweep at both gains and 1000 dark rows of
temporal noise, on each corner's fit) are made by `make model-records` and kept in `doc/model/`,
failures included. `make plots` draws the datasheet's curves into `doc/plots/` from the last
`make test` run and the pictures of the drawn cells from `build/layout/` (it needs matplotlib).
`make flow` and `make seq` run the sequencer's flow and testbench alone.

## Layout of the repository

| Path | Contents |
|---|---|
| `xschem/` | leaf cells (`xschem/gen/` types out the capacitor array's schematic) |
| `layout/` | Magic scripts of the drawn cells, and the script that renders their pictures |
| `spice/` | the hand-written levels above the leaf cells |
| `rtl/` | the sequencer |
| `model/` | the real-number model, its replay and records testbenches and the records script |
| `tb/` | the sequencer's self-checking testbench and reset test |
| `flow/` | the sequencer's OpenROAD flow script, configuration and constraints |
| `benches/` | ngspice testbenches, their testbench models in `lib/` and the measurements done outside ngspice in `post/` |
| `signoff/` | the sign-off configurations, the locked limits and the pending list |
| `sweeps/` | the configuration of the crossings run by `make crossings`, outside CI |
| `tests/` | tests of the measurement code, and the planted faults in `faults/` |
| `doc/` | the datasheet, the design review table, the block documents and notes on design failures met on the way |
