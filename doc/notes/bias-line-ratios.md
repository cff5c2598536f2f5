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
