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
| colload | xschem | nfet_01v8 sink, 48/2, 30 uA |
| ota | xschem, drawn | folded cascode with a pfet_01v8_lvt input pair, n-well on the tail (`layout/ota.tcl`) |
| cmfb | xschem, drawn | switched-capacitor CMFB, Cc and Cs 103 fF each (`layout/cmfb.tcl`) |
| caparray | xschem, drawn | 16 units of cap_mim_m3_1, 10 x 10 um, common centroid in a dummy ring (`layout/caparray.tcl`) |
| scswitch | xschem | lvt transmission gate |
| phasedrv | xschem | two inverters giving each phase and its complement |
| bias | xschem | beta multiplier on res_high_po with start-up, bias diodes and line filters, vocm divider |
| vocmbuf | xschem | vocm loop amplifier and class-AB follower |
| colamp | SPICE (`spice/colamp.spice`) | OTA, CMFB, capacitor array, switches and drivers |
| dartcol | SPICE (`spice/dartcol.spice`) | bias, vocm buffer, pixel with its drivers, load and column amplifier |
| slice4 | SPICE (`spice/slice4.spice`) | four columns (`column`, the column without its bias) on one bias and vocm buffer, each column load behind its own gate filter |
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

Every figure below comes from one run: `.ci/run` on a clean clone of commit fe401bc on
2026-12-25, which took 24 minutes on 8 cores and runs `signoff run` on every configuration in
`signoff/`. The corners are tt (1.8 V, 27 C), ss_hot (ss, 1.7 V, 85 C), ss_cold (ss, 1.7 V,
-20 C) and ff_cold (ff, 1.9 V, -20 C). "Extracted core" means the column with the drawn OTA, CMFB
and capacitor array simulated from their extracted netlists (capacitance only) and the other
blocks from their schematics with estimated wire loads. The datasheet (`doc/datasheet.md`) gives
the same figures with the command behind each, and the curves.

| Row | Limit | Figure, worst corner (range) | From | Status |
|---|---|---|---|---|
| function_g1_typ, function_g4_typ | at least 16 levels | 16 at tt | extracted core | met |
| function_g1, function_g4 | at least 16 levels | 16 at every corner | extracted core | met |
| settle | at most 200 ns | 133.85 ns at ss_hot (94.87 to 133.85) | extracted core | met |
| settle_stretch | at most 120 ns | 133.85 ns at ss_hot | extracted core | stretch, missed at ss_hot and ss_cold |
| ota_gain | at least 60 dB | 62.27 dB at ss_hot (62.27 to 63.20) | extracted core | met |
| loop_pm_g1 | at least 60 deg | 78.58 deg at ss_cold (78.58 to 82.79) | extracted core | met |
| loop_pm_g4 | at least 60 deg | 86.91 deg at ss_cold (86.91 to 87.77) | extracted core | met |
| loop_pm_reset | at least 60 deg | 78.12 deg at ss_cold (78.12 to 80.21) | extracted core | met |
| cmfb_pm | at least 45 deg | 88.52 deg at ss_hot (88.52 to 92.80) | extracted core | met |
| offset_g1 | sigma at most 1 mV | 0.182 mV, 30 samples at tt (mean -0.353 mV) | extracted core | met |
| offset_g4 | sigma at most 1 mV | 0.118 mV, 30 samples at tt (mean -0.353 mV) | extracted core | met |
| read_noise | at most 300 uV | 267.76 uV at tt, an estimate from .noise and sampled kT/C | extracted core | met |
| read_noise_stretch | at most 200 uV | 267.76 uV at tt | extracted core | stretch, missed |
| inl_g1 | at most 0.5 % | 0.052 % at ff_cold (0.019 to 0.052) | extracted core | met |
| inl_g4 | at most 0.5 % | 0.117 % at ff_cold (0.046 to 0.117) | extracted core | met |
| power | at most 500 uW | 460.8 uW at tt | extracted core | met |
| startup | at most 5 us | 1.305 us at ss_cold | schematic (bias) | met |
| model_agree | at most 2 mV | 0.180 mV at tt (0.085 to 0.180) | model against extracted core | met |
| seq_bench, seq_reset | 0 | 0 failures, 0 unknown outputs | RTL | met |
| seq_route | 0 | 0 violations | routed sequencer | met |
| seq_setup_slow, seq_hold_slow | at least 0 ns | 3.468 and 0.403 ns | routed sequencer | met |
| seq_setup_fast, seq_hold_fast | at least 0 ns | 5.834 and 0.244 ns | routed sequencer | met |
| switch_ron (own) | at most 4 kOhm | 2.834 kOhm at ss_cold | schematic | met |
| first_line_cm_low (own) | at most 10 mV | 1.767 mV at tt | extracted core | met |
| first_line_cm_high (own) | at most 10 mV | 5.779 mV at ss_hot | extracted core | met |
| colload_headroom (own) | at least 0.1 V | 0.359 V at ss_hot | extracted core | met |
| tail_headroom (own) | at least 0.1 V | 0.326 V at ss_cold | extracted core | met |
| gate_oxide (own) | at most 1.95 V | 1.924 V at ff_cold | extracted core | met |
| supply_step (own) | at most 0.2 V/V | 0.130 V/V at ff_cold | extracted core | met |
| function_g4_ff_hot_low, inl_g4_ff_hot_low (own) | 16 levels, 0.5 % | 16 levels, 0.129 % at ff, 1.7 V, 85 C | extracted core | met |
| model_gain_g1, model_gain_g4 (own) | within 2 % of 1 and 4 | 1.0108 at ff_cold, 3.9677 at ss_cold | model fit on the extracted amplifier | met |
| crosstalk (own) | at most 200 uV | 20.5 uV at ss_hot | slice, extracted core | met |
| startup_slice (own) | at most 5 us | 4.499 us at ss_cold | schematic (bias), four columns' loads | met |
| lag (own) | at most 0.1 % | 1.861 % at ss_hot (1.563 to 1.861) | extracted core | missed, in `signoff/pending` |
| ota_block_gain (own, `signoff/ota.toml`) | at least 60 dB | 62.03 dB at ff_cold | layout | met |
| cmfb_sense_gain (own, `signoff/cmfb.toml`) | at least 0.845 | 0.898 at ff_cold | layout | met |
| array_gain_error (own, `signoff/caparray.toml`) | at most 0.3 % | 0.193 % at ff_cold | layout | met |
| DRC and LVS of ota, cmfb, caparray | clean, match | clean, match | layout | met |

All four planted faults were caught in the same run: the start-up device tied off fails startup,
a pixel-side array unit wired to the reference side fails LVS, a transfer pulse one count long
fails seq_bench (11 failures), and the reference side's gain units left out at gain 1 fail
model_gain_g1 (1.42 to 1.44). The three drawn cells' configurations end SIGNOFF PASS. The
column's ends SIGNOFF OPEN, which is not a sign-off: what failed (the lag row) is in
`signoff/pending`.

The model's long records (`make model-records`, `doc/model/records.md`) and the crossings of the
specification's ranges that CI does not run (`make crossings`, `doc/crossings/`, from an earlier
commit, aaf62d6; the gate-oxide crossing was rerun after the reset driver's fix, see
`doc/notes/reset-gate-undershoot.md`) are kept apart from this run.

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
table above took 24 minutes on 8 cores, nearly all of it in `signoff run signoff/dartcol.toml`. While working, run one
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
