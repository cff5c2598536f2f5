# OTA output swing at ff, 1.7 V, 85 °C

At gain 4 a full-scale sample takes the OTA outputs to about vocm ± 0.42 V. At ff, 1.7 V, 85 °C with the passives low, the first OTA could not reach that. `signoff sim sweeps/crossings.toml cds_g4 --corner ff_hot_low` read 14 of 16 levels with an INL of 1.01 %, and `signoff sim sweeps/crossings.toml ota_ac --corner ff_hot_low` gave 59.77 dB at balance, under the 60 dB row.

## Cause

The beta multiplier's current goes as 1/(µCox·R²), so every VDSAT in the OTA goes as 1/(µ·R). That corner has the lowest mobility, the lowest resistors and the lowest supply at once. There the tail carries 93 µA instead of 70 µA, the sinks sit at a VDSAT of 0.16 V and the NMOS cascodes at 0.12 V, while vocm (4/9 of VDD) is only 0.747 V. The low output therefore had to reach 0.33 V over a folding node at 0.22 V, and the outn cascode (M9) went into triode. The top was barely better, with the PMOS cascode (M6) 20 mV from its edge at 1.17 V. The folding node also set the gain at balance, since its sinks were only 66 mV above VDSAT and their output conductance, with that of the input pair, gave the NMOS side about 1.4 MΩ against 13.5 MΩ on the PMOS side.

We ran a scratch deck, outside signoff, with the real bias cell and vocm buffer, the outputs held at vocm ± 0.42 V through inductors and an ideal common-mode loop, and read VDS − VDSAT of each device and the gain at 10 Hz there. Before the fix it gave these figures at that crossing.

| Device | VDS − VDSAT at full scale |
|---|---|
| M4 (PMOS source, outp side) | 145 mV |
| M6 (PMOS cascode, outp at 1.17 V) | 20 mV |
| M9 (NMOS cascode, outn at 0.33 V) | −13 mV |
| M12 (sink under M9) | 57 mV |

The gain at full scale was 36.8 dB (56.4 dB at tt, 43.7 dB at ss_hot).

## Fix

Each change frees headroom on one side without loading the outputs more than needed.

| Change | Effect at ff, 1.7 V, 85 °C |
|---|---|
| sinks three times wider at the same length (0.67 µA/µm), bias diodes for vbn and vbcm at the same density | sink VDSAT from 0.16 V to about 0.11 V |
| NMOS cascodes 80/1 instead of 40/1, replica cascodes in the bias cell at the same density | cascode VDSAT from 0.12 V to about 0.095 V |
| vbnc replica resistor R2 from 80 µm to 45 µm | folding node from 0.22 V to 0.18 V, sinks still 75 mV above VDSAT |
| vbpc replica resistor R3 from 165 µm to 145 µm | PMOS sources 0.26 V under vdd at tt instead of 0.30 V |
| vocm tap from 4/9 to 0.456 of VDD (lower four divider units 112 µm instead of 107 µm) | vocm 0.766 V instead of 0.747 V |

A wider PMOS cascode or a longer NMOS cascode would have bought more swing or gain, but both load the outputs or the folding node. With the PMOS cascodes also at 80/0.5 (and the sinks at twice their first width) the gain-4 crossover fell to 16.11 MHz at tt, and with the NMOS cascodes at 120/1.5 it fell to 16.03 MHz at tt and 13.70 MHz at ss_hot with 8° less margin, so neither was kept. The input pair at L = 0.5 µm gave 1.6 dB more gain but cut the crossover to 14.4 MHz.

The same scratch deck after the fix, with the outputs at vocm ± 0.42 V:

| Corner | Gain at balance | Gain at full scale | M4 | M6 | M9 | M12 | M13 |
|---|---|---|---|---|---|---|---|
| tt | 62.61 dB | 60.09 dB | 87 mV | 174 mV | 166 mV | 76 mV | 71 mV |
| ss_hot | 62.26 dB | 56.13 dB | 90 mV | 83 mV | 92 mV | 83 mV | 77 mV |
| ss_cold | 63.20 dB | 60.83 dB | 62 mV | 189 mV | 157 mV | 78 mV | 75 mV |
| ff_cold | 62.51 dB | 61.13 dB | 87 mV | 257 mV | 231 mV | 70 mV | 67 mV |
| ff_hot_low | 60.28 dB | 52.20 dB | 102 mV | 45 mV | 76 mV | 72 mV | 66 mV |
| ss_hot_high | 63.29 dB | 60.81 dB | 103 mV | 178 mV | 177 mV | 86 mV | 80 mV |
| ss_passive_low | 62.93 dB | 59.75 dB | 57 mV | 150 mV | 139 mV | 80 mV | 76 mV |
| ff_passive_high | 62.60 dB | 61.48 dB | 91 mV | 295 mV | 247 mV | 69 mV | 66 mV |

Every output device stays saturated at full scale at every corner and crossing. The tightest are the PMOS cascode at ff, 1.7 V, 85 °C (45 mV) and the PMOS source at ss, 1.7 V, −20 °C with low passives (57 mV). The devices on the other side (M7, M8) keep more than 0.8 V.

## Runs after the fix

| Run | Before | After |
|---|---|---|
| `signoff sim sweeps/crossings.toml cds_g4 --corner ff_hot_low` | 14 of 16, INL 1.01 % | 16 of 16, INL 0.279 % |
| `signoff sim signoff/dartcol.toml ota_ac --corner C`, tt, ss_hot, ss_cold, ff_cold | 62.93, 62.16, 64.03, 63.18 dB | 62.61, 62.26, 63.20, 62.51 dB |
| `signoff sim sweeps/crossings.toml ota_ac --corner C`, ff_hot_low, ss_hot_high, ss_passive_low, ff_passive_high | 59.77, 63.35, 63.43, 63.60 dB | 60.28, 63.29, 62.93, 62.60 dB |
| largest hold current in those eight ota_ac runs | 0.64 µA | 0.21 µA |
| `signoff sim signoff/dartcol.toml loop_ac --corner C`, gain-4 crossover at tt and ss_hot | 16.48, 14.13 MHz | 16.41, 14.04 MHz |
| `signoff sim signoff/dartcol.toml loop_ac --corner C`, lowest margin of four corners | 85.23° (reset, ss_cold) | 80.58° (reset, ss_cold) |
| `signoff sim signoff/dartcol.toml cmfb_ac --corner C`, lowest of four corners | 86.45° | 85.91° |
| `signoff sim signoff/dartcol.toml headroom --corner C`, tail margin at ss_cold | 0.347 V | 0.327 V |
| `signoff sim signoff/dartcol.toml power --corner tt` | 443.2 µW | 445.5 µW |
| `signoff sim signoff/dartcol.toml noise --corner tt` | 266.2 µV | 278.6 µV |
| `signoff sim signoff/dartcol.toml settle --corner tt` | 198.92 ns | 198.63 ns |
| `signoff sim signoff/dartcol.toml cds_g1 cds_g4 --corner C`, tt, ss_hot, ss_cold, ff_cold | | 16 of 16 at every corner and both gains, INL at most 0.141 % (gain 1) and 0.245 % (gain 4, tt) |

The gain at balance at ff, 1.7 V, 85 °C is 60.28 dB, so it clears the row by 0.28 dB only. There the input pair's own output conductance (about 51 µS at 0.61 V across it) is as large as that of the sinks, and a longer input device was the only change that lifted it further, at a cost in loop speed that we did not accept. The read noise rose by 12 µV because the wider sinks run at a higher gm for the same current.

The rows `function_g4_ff_hot_low` and `inl_g4_ff_hot_low` keep this crossing. `signoff sim signoff/dartcol.toml cds_g4 --corner ff_cold --at vdd=1.7 --at temp=85` gives 16 levels and an INL of 0.279 %.
