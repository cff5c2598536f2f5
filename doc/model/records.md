Model records of `make model-records`: each corner's parameters come from its run of
`signoff sim signoff/dartcol.toml model`, whose log is model-run.log beside this file.
INL is against a best-fit line over 256 evenly spaced levels to full scale (300 mV of column at gain 1,
200 mV at gain 4). The noise record is 1000 dark rows at gain 4 with seed 7, referred to the column.

| Corner | INL gain 1 (%) | INL gain 4 (%) | noise record (uV rms) | noise estimate (uV) | record / estimate |
|---|---|---|---|---|---|
| tt | 0.0362 | 0.0705 | 273.4 | 267.8 | 1.021 |
| ss_hot | 0.0235 | 0.0407 | 283.0 | 277.1 | 1.021 |
| ss_cold | 0.0122 | 0.0534 | 229.1 | 224.3 | 1.021 |
| ff_cold | 0.0305 | 0.1195 | 266.6 | 261.0 | 1.021 |
