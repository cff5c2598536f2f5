Model records of `make model-records`: each corner's parameters come from its run of
`signoff sim signoff/dartcol.toml model`, whose log is model-run.log beside this file.
INL is against a best-fit line over 256 evenly spaced levels to full scale (300 mV of column at gain 1,
200 mV at gain 4). The noise record is 1000 dark rows at gain 4 with seed 7, referred to the column.

| Corner | INL gain 1 (%) | INL gain 4 (%) | noise record (uV rms) | noise estimate (uV) | record / estimate |
|---|---|---|---|---|---|
| tt | 0.0362 | 0.0717 | 277.4 | 271.6 | 1.021 |
| ss_hot | 0.0234 | 0.0438 | 287.5 | 281.5 | 1.021 |
| ss_cold | 0.0125 | 0.0525 | 232.0 | 227.2 | 1.021 |
| ff_cold | 0.0296 | 0.1176 | 269.6 | 264.0 | 1.021 |
