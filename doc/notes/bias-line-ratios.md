# Mirror ratios of the bias lines

The bias cell drew 80.4 µA at tt, a third of the column's supply current, against 25 µA in the plan. The vbn and vbp diodes carried 20 µA each for 1:2.5 and 1:2 copies, and the vbcm diode 10 µA for a 1:2.5 copy. The line filters would allow 1:5 or more, so the diodes were cut to whole fingers of their users' width at their users' current density.

The limit is the OTA's DC current balance. The AC benches hold vcmfb at vbcm and give no value when an output hold carries more than 0.8 µA, so the vbn sinks must match half the tail plus the PMOS sources to within that over every corner. The kit's corner shift of the threshold depends on the device's width, so a diode of one finger does not follow its five-finger users exactly at ss and ff. Signed output hold current of ota_ac (µA, positive when the OTA pushes current into the hold), from `signoff sim signoff/dartcol.toml ota_ac --corner C` on scratch copies of the bias cell:

| Variant | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| every line at 1:5 or more (vbn 10, vbp 10, vbcm 5 µA) | -0.14 | -0.93 | -0.98 | +0.86 |
| vbn diode two fingers at 20 µA, vbp fed by one finger (10 µA), vbcm 5 µA | -0.14 | -1.05 | -1.11 | +1.03 |
| only vbcm at 5 µA in one 2.5 µm finger | -0.14 | -0.72 | -0.77 | +0.61 |
| only the vbn diode at 10 µA in one finger, M20 two fingers (vbp 20 µA) | -0.14 | -0.36 | -0.38 | +0.12 |
| the last, plus vbcm at 5 µA | -0.14 | -0.60 | -0.64 | +0.44 |
| the fourth, plus vbp at 10 µA through a one-finger M20 | -0.14 | -0.68 | -0.72 | +0.54 |

Each single-finger device moves the balance by 0.2 to 0.4 µA at ss and ff, and only the vbn diode moves it the right way. The fourth variant is kept: the vbn diode is one 5 µm finger at 10 µA (1:5.1 to the sinks), while vbp stays at 20 µA (1:3.5 to the tail and 1:2 to the PMOS sources) and vbcm at 10 µA (1:2.5). At the crossings of the specification's ranges the fifth variant read -0.97 µA at ss with res and cap low (`signoff sim sweeps/crossings.toml ota_ac --corner ss_passive_low`), against -0.64 µA for the fourth, so vbcm could not follow.

The saving is 10 µA. The power bench at tt now reads 443.9 µW, with 126.8 µW in the bias and vocm buffer, 38.1 µW in the column load, 3.1 µW in the drivers and 276.0 µW in the OTA and CMFB (`signoff sim signoff/dartcol.toml power --corner tt`, with the drawn OTA), against 461.1 µW and 144.7 µW before. Read noise at tt is 264.12 µV with this bias and the drawn OTA (`signoff sim signoff/dartcol.toml noise --corner tt`), against 265.18 µV before. Going further needs diodes that follow their users over corners in a smaller width, for example a cascoded diode whose width matches the users' total and whose length sets the ratio, which is a different mirror and was not tried.

## Lines at 1:7.5 to 1:15, paying for a faster column

The settle_stretch row needed about a fifth more current in the OTA and about half as much again in the column load, with the column still within 500 µW at tt. That current came out of the bias lines. Each diode is now built from the same single-finger instances as its users, and each ratio is a count of those instances.

| Line | Diode | Users at tt | Ratio |
|---|---|---|---|
| vbn | one 5 µm finger, 4 µA (0.8 µA/µm) | 76.35 µm of sinks a side, 61 µA | 1:15 a side |
| vbcm | two 2.5 µm fingers, 4 µA | 37.5 µm of CMFB sinks a side, 30 µA | 1:7.5 a side |
| vbp | one 5 µm finger, 6 µA (1.2 µA/µm) | tail 84 µA, sources 48 µA each | 1:14 and 1:8 |
| vbcol | one 4 µm finger at L = 2, 3 µA | colload, 60 µm in 4 µm fingers, 45 µA | 1:15 |

The vbn and vbcm feeds (M10, M12) are four 1 µA single-finger copies of pb each, so the two densities stay equal over corners. vbp is fed by three copies of one 2.5 µm vbcm finger (7.5 µm at 0.8 µA/µm makes 6 µA), which is the only way to feed a single 5 µm PMOS finger at 1.5 times the NMOS density with whole instances. CMFB refreshes stop at count 34, so the refresh kicks on vbcm are over long before tx.

The first cut failed on the cascodes. It fed a two-finger vbp diode (12 µA) from three vbn copies through two cascode fingers at 1.2 µA/µm, and had M60 and M61 as one 5 µm finger at 0.8 µA/µm. Every diode cascode has to run at its OTA counterpart's density, 0.6 µA/µm for the NMOS cascodes, or its diode's drain sits off the folding node. The diode drains sat 13 mV and the feed's drain 31 mV below the folding node (0.152 V at tt), and each feed finger ran 1.8 % below the vbn diode's. ota_ac then read +1.87, +1.77, +1.22 and +2.08 µA at tt, ss_hot, ss_cold and ff_cold, so none of the AC benches gave a value. A cascode only has to match a voltage, so M60 and M61 are now one 6.67 µm finger each (4 µA at 0.6 µA/µm), M63 is two 5 µm fingers at 0.6 µA/µm and M62 one 5 µm PMOS finger at the OTA cascodes' 1.2 µA/µm. The diode drains then sit within 0.4 to 1.6 mV above the folding node and the feed's 1.3 to 2.1 mV below it over the four corners.

The raised current cost the OTA about 1.3 dB of gain at balance, and at the crossing of fast process, 1.7 V and 85 °C (res and cap low) ota_ac read 58.70 dB against 60.31 dB before (`signoff sim sweeps/crossings.toml ota_ac --corner ff_hot_low`). The cascode replicas were sized for the old current, so the folding node had dropped 9 mV and the sources had less room above VDSAT. R2 went from 45 to 55 µm (folding node 0.172 V at tt) and R3 from 145 to 160 µm (sources 0.275 V under vdd at tt). That gives 60.36 dB at the crossing, and because the sources' drain voltage also sets their share of the balance, it centres the holds. The output holds read as follows.

| Variant | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| before, vbn 10, vbcm 10, vbp 20 µA | +0.23 | +0.11 | +0.06 | +0.38 |
| first cut, cascodes off density | +1.87 | +1.77 | +1.22 | +2.08 |
| cascodes at the OTA's density, R2 45 µm, R3 145 µm | +0.49 | +0.31 | +0.25 | +0.70 |
| kept, R2 55 µm, R3 160 µm | +0.21 | +0.05 | +0.02 | +0.40 |

Runs: `signoff sim signoff/dartcol.toml ota_ac --corner C`, all but the last on scratch copies of the bias netlist. The kept cell reads 62.84, 62.44, 63.50 and 62.81 dB at the four corners. The cost is swing: at ff, 1.7 V, 85 °C the gain-4 pattern reads an INL of 0.1534 % against 0.129 % before (`signoff sim signoff/dartcol.toml cds_g4 --corner ff_cold --at vdd=1.7 --at temp=85` on a scratch copy with the kept bias netlist), still 16 levels.

The line currents are 14 µA against 40 µA before. The vbcol diode moved to a 4 µm finger, and colload to 4 µm fingers with it, which halves its current at the same density. With the OTA at 1.2 times its former current and colload at 45 µA, `signoff sim signoff/dartcol.toml power --corner tt` reads 491.44 µW: 76.42 µW in the bias and vocm buffer, 81.26 µW in the column load, 4.34 µW in the drivers and 329.41 µW in the OTA and CMFB. Read noise at tt is 271.61 µV with a bias term of 25.80 µV (`signoff sim signoff/dartcol.toml noise --corner tt`). The noise bench's bias device lists follow the cell.
