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
| sequencer | SystemVerilog (`rtl/sequencer.sv`) | line counter and phase decoder, run in ngspice through d_cosim and Icarus |

The three drawn cells are placed by short Magic scripts with the kit's own device generators and
wired by hand. Each has a configuration of kind analog of its own (`signoff/ota.toml`,
`signoff/cmfb.toml`, `signoff/caparray.toml`) that runs DRC, LVS and one row on the extracted
cell alone, and `signoff/dartcol.toml` names their layouts, so every column bench simulates the
extracted netlists (capacitance only). Their floorplans and matching are described in
`doc/layout-ota.md` and `doc/layout-caps.md`.

![OTA](doc/layout-ota.png) ![CMFB](doc/layout-cmfb.png) ![capacitor array](doc/layout-caparray.png)

## Results

Every row below comes from one run, `signoff run` on each configuration in `signoff/` as
`.ci/run` ran it on a clean clone of commit a08a81e on 2026-12-25 (28 minutes on 8 cores), at the
four corners of the limits file (tt: 1.8 V, 27 C; ss_hot: 1.7 V, 85 C; ss_cold: 1.7 V, -20 C;
ff_cold: 1.9 V, -20 C). The OTA, the CMFB and the capacitor array are drawn, and every column
bench simulates their extracted netlists (capacitance only); the bias, vocm buffer, pixel,
drivers, column load and switches are schematics with estimated wire loads. "Extracted core"
below means exactly that mix. Where a row runs at every corner, the worst corner is given and
the range follows in brackets.

| Row | Limit | Figure | From | Status |
|---|---|---|---|---|
| function_g1_typ | at least 16 levels | 16 at tt | extracted core | met |
| function_g4_typ | at least 16 levels | 16 at tt | extracted core | met |
| function_g1 | at least 16 levels | 16 at every corner | extracted core | met |
| function_g4 | at least 16 levels | 16 at every corner | extracted core | met |
| settle | at most 200 ns | 134.28 ns at ss_hot (95.32 to 134.28) | extracted core | met |
| settle_stretch | at most 120 ns (stretch) | 134.28 ns at ss_hot; 111.22 ns at tt and 95.32 ns at ff_cold meet it | extracted core | stretch, missed at ss_hot and ss_cold |
| ota_gain | at least 60 dB | 62.27 dB at ss_hot (62.27 to 63.20) | extracted core | met |
| loop_pm_g1 | at least 60 deg | 78.58 deg at ss_cold (78.58 to 82.79) | extracted core | met |
| loop_pm_g4 | at least 60 deg | 86.91 deg at ss_cold (86.91 to 87.77) | extracted core | met |
| loop_pm_reset | at least 60 deg | 78.19 deg at ss_cold (78.19 to 80.21) | extracted core | met |
| cmfb_pm | at least 45 deg | 88.60 deg at ss_hot (88.60 to 92.90), lowest of eight switch states | extracted core | met |
| offset_g1 | at most 1 mV | sigma 0.236 mV of 30 samples at tt; their mean is -0.242 mV | extracted core | met |
| offset_g4 | at most 1 mV | sigma 0.126 mV of 30 samples at tt; their mean is -0.287 mV | extracted core | met |
| read_noise | at most 300 uV | 267.57 uV at tt (an estimate from .noise and sampled kT/C, see the noise bench) | extracted core | met |
| read_noise_stretch | at most 200 uV (stretch) | 267.57 uV at tt | extracted core | stretch, missed |
| inl_g1 | at most 0.5 % | 0.131 % at tt (0.051 to 0.131) | extracted core | met |
| inl_g4 | at most 0.5 % | 0.201 % at tt (0.049 to 0.201) | extracted core | met |
| power | at most 500 uW | 460.7 uW at tt (bias and vocm buffer 126.8, column load 54.6, drivers 4.3, OTA and CMFB 274.9) | extracted core | met |
| startup | at most 5 us | 1.065 us at ss_cold (0 to 1.065, counted from the end of the supply ramp) | schematic (bias) | met |
| switch_ron (own) | at most 4 kOhm | 2.834 kOhm at ss_cold (0.968 to 2.834) | schematic | met |
| first_line_cm_low (own) | at most 10 mV | 1.778 mV at ss_hot (0.319 to 1.778) | extracted core | met |
| first_line_cm_high (own) | at most 10 mV | 5.940 mV at ss_hot (3.175 to 5.940) | extracted core | met |
| colload_headroom (own) | at least 0.1 V | 0.359 V at ss_hot (0.359 to 0.677) | extracted core | met |
| tail_headroom (own) | at least 0.1 V | 0.325 V at ss_cold (0.325 to 0.619) | extracted core | met |
| gate_oxide (own) | at most 1.95 V | 1.919 V at ff_cold (1.756 to 1.919) | extracted core | met |
| supply_step (own) | at most 0.2 V/V | 0.130 V/V at ff_cold (0.097 to 0.130) | extracted core | met |
| function_g4_ff_hot_low (own) | at least 16 levels | 16 at ff, 1.7 V, 85 C | extracted core | met |
| inl_g4_ff_hot_low (own) | at most 0.5 % | 0.401 % at ff, 1.7 V, 85 C | extracted core | met |
| lag (own) | at most 0.1 % | 1.838 % at ss_hot (1.553 to 1.838) | extracted core | missed, in `signoff/pending` |
| ota_block_gain (own, `signoff/ota.toml`) | at least 60 dB | 62.03 dB at ff_cold (62.03 to 64.97), OTA alone | extracted | met |
| cmfb_sense_gain (own, `signoff/cmfb.toml`) | at least 0.845 | 0.898 at ff_cold (0.898 to 0.934), CMFB alone | extracted | met |
| array_gain_error (own, `signoff/caparray.toml`) | at most 0.3 % | 0.193 % at ff_cold (0.150 to 0.193), array alone | extracted | met |
| DRC and LVS of ota, cmfb, caparray | clean, match | clean in both decks, LVS match (areas 4270, 1130 and 10043 um2; wiring 544, 105 and 429 fF) | layout | met |
| model_agree | | no model yet | | not built, in `signoff/pending` |
| seq_bench, seq_reset | | no sequencer bench yet | | not built, in `signoff/pending` |
| seq_route, seq_setup_slow, seq_hold_slow, seq_setup_fast, seq_hold_fast | | the sequencer has not been through the flow | | not built, in `signoff/pending` |

The settling bench also prints the column's own settling time and the floating-diffusion follow
ratio: col_settle_ns is 87.2, 104.6, 98.5 and 76.2 ns and fd_follow 0.079, 0.076, 0.080 and 0.082
at tt, ss_hot, ss_cold and ff_cold, so the column now settles well inside the window and the
amplifier's tail is what is left. The noise bench splits the 267.57 uV at tt into 208.2 uV of
reset sampling, 126.3 uV of the OTA in the signal phase, 106.8 uV of the column, 23.7 uV of the
bias and 18.4 uV of ADC sampling, with the reference and its 1 kOhm source printed apart (40.9 uV).

The offset samples have a mean beside their sigma, about -0.24 mV at gain 1 and -0.29 mV at gain
4. Most of it is systematic (-0.34 and -0.36 mV without mismatch, in an earlier run on the
schematic OTA): when shr opens, the reset switches' charge splits differently on the pixel side,
whose summing node looks into the 2.8 pF column, and on the reference side, which looks into the
testbench's 1 kOhm source with no capacitance. See `doc/notes/offset-mean.md`.

The planted faults were caught in the same run: the start-up device's gate tied to vss
(`tests/faults/startup_off.patch`) fails spec:startup, and one pixel-side input unit of the
capacitor array with its bottom plate on the reference side's net
(`tests/faults/caparray_swapped_unit.patch`) fails LVS. The column's run ended SIGNOFF OPEN:
everything that failed is on the pending list, and SIGNOFF OPEN is not a sign-off. The three
drawn cells' configurations ended SIGNOFF PASS.

The crossings of the specification's ranges were run once with `make crossings` on commit
aaf62d6, before the CMFB's refresh capacitor was enlarged, and signoff's table and log are in
`doc/crossings/`. Every block's shortest bench works at all four crossings (settle 92.6 to
131.7 ns, OTA gain 60.31 dB at worst, at ff, 1.7 V, 85 C). One row of our own is missed there:
the largest gate-oxide voltage reads 1.951 V at ss, 1.9 V, 85 C, 1 mV over 1.95 V, from a 51 mV
undershoot of the reset gate at the start of its rising edge (`doc/notes/reset-gate-undershoot.md`).
It is listed in `signoff/pending`.

## Running it

The project needs the SKY130 PDK (`PDK_ROOT`, `PDK=sky130A`), ngspice 45 with its Icarus
co-simulation library, Icarus Verilog, xschem, Magic, netgen, KLayout, Python 3 and `signoff`, the sign-off tool the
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
table above took 28 minutes on 8 cores, nearly all of it in `signoff run signoff/dartcol.toml`. While working, run one
bench at one corner, for example
`signoff sim signoff/dartcol.toml settle --corner tt`.

The crossings of the specification's ranges that CI does not run (fast process at 1.7 V and
85 C, slow process at 1.9 V and 85 C, and the passives against the transistors) are run once,
outside CI, by

```
make crossings
```

which runs each block's shortest bench at those four corners through `sweeps/crossings.toml` and
keeps signoff's own table and log of the run in `doc/crossings/`, failures included. The
pictures of the drawn cells are made by `$PYTHON_EXE layout/snapshot.py build/layout/CELL.gds
doc/layout-CELL.png`.

## Layout of the repository

| Path | Contents |
|---|---|
| `xschem/` | leaf cells (`xschem/gen/` types out the capacitor array's schematic) |
| `layout/` | Magic scripts of the drawn cells, and the script that renders their pictures |
| `spice/` | the hand-written levels above the leaf cells |
| `rtl/` | the sequencer |
| `benches/` | ngspice testbenches, their testbench models in `lib/` and the measurements done outside ngspice in `post/` |
| `signoff/` | the sign-off configurations, the locked limits and the pending list |
| `sweeps/` | the configuration of the crossings run by `make crossings`, outside CI |
| `tests/` | tests of the measurement code, and the planted faults in `faults/` |
| `doc/` | the design review table and notes on design failures met on the way |
