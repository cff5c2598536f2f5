# CMFB refresh capacitor after the OTA's wider sinks

The OTA's vcmfb sinks became three times wider (37.5 µm a side) to give the outputs their swing at ff, 1.7 V, 85 C, which puts about 0.6 pF of gate on vcmfb. The switched-capacitor CMFB corrects vcmfb by the charge that Cs shares with that node on every refresh, so with Cs at 4 x 4 µm the common mode converged about half as fast. A clean-clone run of `.ci/run` then read first_line_cm_high at 10.79, 12.54, 7.26 and 11.19 mV at tt, ss_hot, ss_cold and ff_cold against 10 mV (first_line_cm_low 5.8 mV at worst), where the earlier OTA had given 2.0 to 5.1 mV.

Lengthening the sequencer's start-up wait was not an option: past about 46 refreshes it pushes the first accepted row start of every other testbench back by a line.

Scratch runs of `signoff sim signoff/dartcol.toml powerup_high --corner ss_hot --schematic` with only Cs changed gave 13.35 mV at 4 x 4 µm, 12.02 mV at 5 x 5 µm and 5.62 mV at 7 x 7 µm. Cs is now 7 x 7 µm, matched to Cc, and the drawn CMFB is 39.5 µm wide instead of 33.5 µm. With the extracted cell the bench reads 3.18, 5.94 and 4.14 mV at tt, ss_hot and ff_cold (`signoff sim signoff/dartcol.toml powerup_high --corner C`), cmfb_ac at ss_hot reads 88.6 deg, and `signoff run signoff/cmfb.toml` passes with cmfb_sense_gain at 0.898 at worst.
