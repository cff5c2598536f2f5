# Gain-4 settling within 120 ns

The gain-4 step settles as two first-order processes in a row. The column settles through the
follower into the column wire and Cin, and the gain-4 loop follows the column with a lag of its
own. Near the 0.1 % band the output's error is mostly that lag: at ss, 1.7 V, 85 C it was four to
five times the column's own error times the gain. Both had to get faster, and the power came out
of the bias lines (see the note on the bias lines' mirror ratios).

## Loop time constant

The settle bench prints loop_tau_ns beside col_settle_ns and fd_follow. The post script takes the
loop as one pole that follows the column: the OTA output's change from the tx edge tracks G times
the column's change, with G the ratio of the two changes in the final-value window (about -3.96).
tau is the least-squares solution of

    d_out(t) - d_out(t0) = (1 / tau) * integral from t0 to t of (G * d_col - d_out)

from 5 ns after tx falls to the shs edge. The integral form needs no derivative of a sampled
trace. At ss_hot the figure moves by less than 0.1 ns whether the window starts 5, 10 or 30 ns
after tx falls, and by 0.7 ns when it starts at the tx edge and takes in the slewing part of the
step. A first-order filter of the saved column trace with that tau lands within 1 ns of the
measured t_settle_ns (117.7 against 118.52 ns at ss_hot).

## Where the power went

| Block at tt | Before | Now |
|---|---|---|
| OTA tail | 70 uA (nominal) | 85.5 uA |
| column load | 30.4 uA | 45.1 uA |
| bias line diodes (vbn, vbcm, vbp) | 40 uA | 14 uA |
| vbcol diode | 5 uA | 3 uA |
| power | 460.76 uW | 491.44 uW |

The tail is the startup bench's operating point (`signoff sim signoff/dartcol.toml startup
--corner tt`), the load current and the power come from the power bench, whose split now reads
76.42 uW in the bias and vocm buffer, 81.26 uW in the column load, 4.34 uW in the drivers and
329.41 uW in the OTA and CMFB (`signoff sim signoff/dartcol.toml power --corner tt`).

The follower (1.5/0.15, lvt) is short and its gm grows slowly with current, so the column gains
less per microwatt than the loop. From a first-order model of the loop on the column trace at
ss_hot, each nanosecond of loop tau is worth about 4 ns of t_settle, and 10 % on the column's
speed about 3.5 ns. At ss, 1.7 V, -20 C a scratch copy with the load at 42 uA (56 um in 8 um
fingers) read 113.14 ns and the kept 45 uA load 112.47 ns, with the same OTA bias. The OTA stays
at 1.2 times its former current because of the power row, where every 1 % on the OTA costs
3.3 uW, and because of its gain, which fell by about 1.3 dB at balance.

## Figures

| Corner | t_settle_ns | col_settle_ns | fd_follow | loop_tau_ns | before (t_settle, col) |
|---|---|---|---|---|---|
| tt | 99.37 | 78.28 | 0.076 | 9.49 | 110.83, 86.7 |
| ss, 1.7 V, 85 C | 118.52 | 92.13 | 0.074 | 11.92 | 133.85, 104.1 |
| ss, 1.7 V, -20 C | 112.39 | 86.56 | 0.078 | 11.41 | 127.04, 97.9 |
| ff, 1.9 V, -20 C | 86.83 | 70.43 | 0.080 | 7.44 | 94.87, 75.6 |
| ff, 1.7 V, 85 C | 91.27 | 73.55 | 0.076 | 8.29 | |
| ss, 1.9 V, 85 C | 115.79 | 90.66 | 0.073 | 11.50 | |

Runs: `signoff sim signoff/dartcol.toml settle --corner C` for the four corners and
`signoff sim sweeps/crossings.toml settle --corner ff_hot_low` (and `ss_hot_high`) for the
crossings. The loop's figure for the old bias, from the same post script on the saved trace of
the ss_hot run, is 13.70 ns.

The worst corner keeps only about 1.5 ns of margin. At tt the output carries a slow tail of about
0.2 mV: the column is still creeping by some 45 uV 170 ns after tx, which looks like the slow
recovery of vbcol from the line's own column step through the load's overlap (vbcol was not saved
in these runs). So tt settles later than its loop alone would give.
The final value's drift over counts 85 to 98 stays within the bench's 0.2 mV (0.08 mV at tt and
0.14 mV at ff, 1.9 V, -20 C).

## With tx high for two counts

The figures above are from tx high for three counts. With two (note on the transfer pulse of two
counts), the clean-clone CI run of efa4c7f reads:

| Corner | t_settle_ns | col_settle_ns | fd_follow | loop_tau_ns |
|---|---|---|---|---|
| tt | 94.24 | 73.26 | 0.077 | 9.47 |
| ss, 1.7 V, 85 C | 116.07 | 89.87 | 0.076 | 11.93 |
| ss, 1.7 V, -20 C | 107.98 | 82.19 | 0.078 | 11.49 |
| ff, 1.9 V, -20 C | 80.16 | 63.91 | 0.080 | 7.41 |

and `make crossings` on cd941ba 87.11 ns at ff, 1.7 V, 85 C and 112.94 ns at ss, 1.9 V, 85 C
(77.97 to 112.94 ns over its four crossings). The worst corner keeps 3.9 ns, and the power row
8.4 uW (491.6 uW at tt).

