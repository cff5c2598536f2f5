# Shared bias start-up at ss, 1.7 V, -20 C

With four columns on its lines the bias cell starts in 5.093 us at ss_cold, against 5 us, after
the 10 us supply ramp. The reference current is within 2 % 0.96 us after the ramp, and the OTA
tail currents are what is late. The vbp line reaches the tails through the bias cell's line
filter (XR5, about 230 kOhm of res_high_po), which was sized for one column. Four tails and
eight PMOS sources put about four times the gate capacitance on it, so the line settles about
four times slower. The other corners pass.

| Corner | t_start_us, slice | t_start_us, one column |
|---|---|---|
| tt | 2.959 | 0 |
| ss_hot | 3.201 | not run here |
| ss_cold | 5.093 | 1.065 |
| ff_cold | 2.717 | not run here |

Runs: `signoff sim signoff/dartcol.toml startup_slice --corner C` and, for one column,
`signoff sim signoff/dartcol.toml startup --corner C`.

A scratch copy of the bias cell with XR5 halved (W = 0.35 um, L = 125 um) started in 4.499 us at
ss_cold and 0.627 us at tt on the same deck, and one at a fifth less again (L = 100 um) in 4.455
us at ss_cold, so below about 125 um the filter is no longer what sets the time. The bias cell
now has L = 125 um. It costs the single column's read noise little: the bias term of the noise
bench at tt went from 23.7 to 25.7 uV and the total from 267.6 to 267.8 uV (`signoff sim
signoff/dartcol.toml noise --corner tt` on the scratch copy).

The column loads behind their filters settle more slowly than in one column as well, because the
shared vbcol line now charges four loads and four filter capacitors through the bias cell's
long-channel device: t_col_us was 108 us at tt against 55 us for one column, and at ss_cold the
loads were not within 2 % by the end of one of the two ramp runs, so no t_col_us was printed. This is printed apart and is not part
of the start-up row.
