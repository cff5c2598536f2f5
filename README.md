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

Every row below comes from one run, `signoff run signoff/dartcol.toml` as `.ci/run` ran it on a
clean clone of commit 8c8da1f on 2026-12-25, at the four corners of the limits file (tt: 1.8 V, 27 C; ss_hot: 1.7 V, 85 C; ss_cold:
1.7 V, -20 C; ff_cold: 1.9 V, -20 C). Every figure is from the schematic: the leaf cells are
netlisted from xschem and nothing is laid out or extracted yet. Where a row runs at every corner,
the worst corner is given and the range follows in brackets.

| Row | Limit | Figure | From | Status |
|---|---|---|---|---|
| function_g1_typ | at least 16 levels | 16 at tt | schematic | met |
| function_g4_typ | at least 16 levels | 16 at tt | schematic | met |
| function_g1 | at least 16 levels | 16 at every corner | schematic | met |
| function_g4 | at least 16 levels | 16 at every corner | schematic | met |
| settle | at most 200 ns | 199.45 ns at tt, 164.48 ns at ff_cold; no value at ss_hot and ss_cold (still 1.36 and 1.41 mV outside the 0.8 mV band when shs opens) | schematic | open, in `signoff/pending` |
| settle_stretch | at most 120 ns (stretch) | 199.45 ns at tt | schematic | stretch, missed |
| ota_gain | at least 60 dB | 62.17 dB at ss_hot (62.17 to 64.05) | schematic | met |
| loop_pm_g1 | at least 60 deg | 86.31 deg at ss_cold (86.31 to 89.03) | schematic | met |
| loop_pm_g4 | at least 60 deg | 91.88 deg at ss_hot (91.88 to 92.24) | schematic | met |
| loop_pm_reset | at least 60 deg | 84.93 deg at ss_hot (84.93 to 86.81) | schematic | met |
| cmfb_pm | at least 45 deg | 85.93 deg at tt (85.93 to 86.67), lowest of eight switch states | schematic | met |
| offset_g1 | at most 1 mV | 0.214 mV, sigma of 30 samples at tt | schematic | met |
| offset_g4 | at most 1 mV | 0.126 mV, sigma of 30 samples at tt | schematic | met |
| read_noise | at most 300 uV | 265.18 uV at tt (an estimate from .noise and sampled kT/C, see the noise bench) | schematic | met |
| read_noise_stretch | at most 200 uV (stretch) | 265.18 uV at tt | schematic | stretch, missed |
| inl_g1 | at most 0.5 % | 0.154 % at tt (0.013 to 0.154) | schematic | met |
| inl_g4 | at most 0.5 % | 0.278 % at ss_hot (0.050 to 0.278) | schematic | met |
| power | at most 500 uW | 461.1 uW at tt | schematic | met |
| startup | at most 5 us | 1.053 us at ss_cold (0 to 1.053, counted from the end of the supply ramp) | schematic | met |
| switch_ron (own) | at most 4 kOhm | 2.834 kOhm at ss_cold (0.968 to 2.834) | schematic | met |
| first_line_cm_low (own) | at most 10 mV | 1.928 mV at ss_hot (0.291 to 1.928) | schematic | met |
| first_line_cm_high (own) | at most 10 mV | 5.314 mV at ss_hot (0.415 to 5.314) | schematic | met |
| colload_headroom (own) | at least 0.1 V | 0.540 V at ss_hot (0.540 to 0.768) | schematic | met |
| tail_headroom (own) | at least 0.1 V | 0.348 V at ss_cold (0.348 to 0.643) | schematic | met |
| gate_oxide (own) | at most 1.95 V | 1.937 V at ff_cold (1.766 to 1.937) | schematic | met |
| model_agree | | no model yet | | not built, in `signoff/pending` |
| seq_bench, seq_reset | | no sequencer bench yet | | not built, in `signoff/pending` |
| seq_route, seq_setup_slow, seq_hold_slow, seq_setup_fast, seq_hold_fast | | the sequencer has not been through the flow | | not built, in `signoff/pending` |

The planted circuit fault (`tests/faults/startup_off.patch`, the start-up device's gate tied to
vss) was caught in the same run: with it applied to a copy, spec:startup fails. The run ended
SIGNOFF OPEN: everything that failed is on the pending list. SIGNOFF OPEN is not a sign-off.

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
table above took 8 minutes on 8 cores, nearly all of it in `signoff run`. While working, run one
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
