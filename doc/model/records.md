Model records of `make model-records`: each corner's parameters come from its run of
`signoff sim signoff/dartcol.toml model`, whose log is model-run.log beside this file.
INL is against a best-fit line over 256 evenly spaced levels to full scale (300 mV of column at gain 1,
200 mV at gain 4). The noise record is 1000 dark rows at gain 4 with seed 7, referred to the column.

| Corner | INL gain 1 (%) | INL gain 4 (%) | noise record (uV rms) | noise estimate (uV) | record / estimate |
|---|---|---|---|---|---|
| tt | 0.0359 | 0.0699 | 273.2 | 267.6 | 1.021 |
| ss_hot | 0.0232 | 0.0402 | 282.6 | 276.7 | 1.021 |
| ss_cold | 0.0127 | 0.0536 | 228.9 | 224.1 | 1.021 |
| ff_cold | 0.0303 | 0.1150 | 266.5 | 260.9 | 1.021 |
