# Top level of the gain-4 pattern at ss, 1.7 V, 85 C

With the drawn OTA, CMFB and capacitor array in the column, cds_g4 at ss, 1.7 V, 85 C reads 15 of 16 levels (run `signoff sim signoff/dartcol.toml cds_g4 --corner ss_hot`). The level that fails is the brightest one, at 211.0 mV of column step, whose sample is 8.57 mV below four times that step against a tolerance of 8 mV (1 % of the 800 mV full-scale output). The error grows with the level at that corner (-1.3 mV at 29 mV, -5.1 mV at 196 mV, -8.6 mV at 211 mV), while at tt the same level is 5.67 mV short and every level is read.

| Corner | levels_ok | inl_pct | error of the top level |
|---|---|---|---|
| tt | 16 | 0.248 | -5.67 mV |
| ss, 1.7 V, 85 C | 15 | 0.392 | -8.57 mV |
| ss, 1.7 V, -20 C | 16 | 0.059 | |
| ff, 1.9 V, -20 C | 16 | 0.163 | |

The column step is measured at the column and the light servo puts the top level at an 844 mV sample (5 % over full scale), so the shortfall lies between the column and the ADC capacitors, in the amplifier's gain at its largest output. The settling bench at that corner reads 130.35 ns, so the output has settled long before shs opens, which points at the OTA's output swing at +0.42 V differential. Nothing in the pixel was changed for it.
