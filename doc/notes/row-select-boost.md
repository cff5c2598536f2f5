# Boosted row-select driver

With the row-select gate at VDD and floating diffusion reset hard to VDD, a dark column sits at the row-select ceiling. It then follows the row line, which the driver takes from vdd. A 50 mV step on vdd between tx and shs at tt, gain 4, on a dark line moved the sample by 94 mV (23.6 mV at the column).

rsdrv is the reset driver's bootstrap with a small boost. Boot is precharged to VDD while the row is off, and when the row is selected Cb's bottom plate is kicked to VDD and the pass device joins boot to out, which starts at vss. Out then settles at (2 Cb + Cboot) VDD / (Cb + Cboot + Cout).

The first cut used a 4 x 4 um Cb with an 8 x 8 um MIM load and reached only 1.07 to 1.29 V, because the load shared most of the charge. Without the load, Cb of 3.5 x 3.5 um gave a boost of 0.25 V at ff, 1.9 V, -20 C and 0.52 V at ss, 1.7 V, -20 C, and 3.8 x 3.8 um gave 0.40 to 0.63 V: out's own capacitance is mostly junctions and wire, so the ratio moved with every corner. With Cb of 7.5 x 7.5 um against 5 x 5 um of MIM on out, both sides move together over the cap corners and the boost is 0.43 to 0.44 V at every corner (scratch transient of the driver with one row-select gate, tt, ss_hot, ss_cold and ff_cold). The row-select gate then peaks at 2.34 V at ff, 1.9 V, -20 C, where the column stays above 0.6 V, so its oxide sees under 1.95 V.

The supply-step bench gives these figures on line 3 against line 2.

| Corner | sample shift | at the column | col_supply |
|---|---|---|---|
| tt | 23.4 mV | 5.95 mV | 0.119 |
| ss, 1.7 V, -20 C | 19.3 mV | 4.85 mV | 0.097 |

Runs: `signoff sim signoff/dartcol.toml supply --corner tt` and `--corner ss_cold`. What is left is the follower's own share, the overlaps from vdd onto floating diffusion and the follower's DIBL. The first supply run read 0.010 because `alter` took `$&rise+5n` inside the waveform vector as a bad number and applied no step. The deck now computes each corner time first and checks that vdd has moved by the step between tx and shs.

The headroom bench's oxide check now lists the row-select driver's thin devices and the FD capacitor, and row select's gate is the boosted line. Its first run at ff, 1.9 V, -20 C read 2.37 V, because the deck had a vector named rs (the row line), and `v(rs)` then read that vector, not the driver's input node. With the vector renamed the bench reads 1.922 V at that corner (run `signoff sim signoff/dartcol.toml headroom --corner ff_cold`), with colload margin 0.678 V and tail margin 0.640 V.
