# CI time and the column benches' maximum step

A clean-clone CI run took 28 min 44 s on 8 cores, nearly all of it in whole-column transients
run at a 0.2 ns maximum step. The step had been set when the clock was an analog source; since
the clock is made on the sequencer's digital side (see the note on the digital clock), the column
runs at a 1 ns maximum step without the d_cosim link's time-reversal errors. The phase edges
(0.3 ns) still force short steps where levels are read, because ngspice's truncation-error control
shortens the step at every edge.

The decks below now run at 1 ns. Each pair of runs is `signoff sim signoff/dartcol.toml BENCH
--corner tt` on the same commit, CPU time as `time` gave it on a loaded machine (other
simulations ran beside them).

| Bench | CPU at 0.2 ns | CPU at 1 ns | Figures at 0.2 ns | Figures at 1 ns |
|---|---|---|---|---|
| cds_g1 | 616 s | 281 s | 16 levels, INL 0.0475 %, gain 1.0057, swing 323.53 mV | 16 levels, INL 0.0546 %, gain 1.0058, swing 323.55 mV |
| cds_g4 with its ff, 1.7 V, 85 C run | 1022 s | 512 s | 16 levels, INL 0.0701 % and 0.0879 %, gain 3.9907 | 16 levels, INL 0.0635 % and 0.0917 %, gain 3.9901 |
| supply | 153 s | 79 s | col_supply 0.1144 V/V | col_supply 0.1161 V/V |
| power | 159 s | 68 s | 460.76 uW | 460.77 uW |
| model (fit at 0.2 ns, both comparisons at 1 ns) | 666 s | 476 s | agree_mv 0.180 | agree_mv 0.196 |

The figures move by less than a hundredth of a percent of full scale, far inside every limit.
Three benches keep 0.2 ns. settle reads the time of the last exit from a 0.8 mV band, headroom
reads the peak of the reset gate's boost for the gate-oxide row (1.8268 V at 0.2 ns and
1.8295 V at 1 ns at tt, against 1.95 V), and crosstalk reads a figure of about 20 uV.
