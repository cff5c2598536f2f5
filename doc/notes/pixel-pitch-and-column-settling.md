# Pixel sized for its pitch, and the column's settling

The first column read the pixel through a 12/0.35 follower and an 8/0.15 row select, several times wider than a 4.9 um pixel (512 rows on a 2.5 mm column) allows. Once tx closes, floating diffusion floats and follows the column through the follower's gate-source capacitance by k = Cgs / C_FD, so the column's conductance is gm (1 - k) + gmb rather than gm. With k near 0.7 the column settled with a time constant of about 23 ns at tt and 30 ns at ss, 1.7 V, -20 C, and the 511 unselected row-select devices put about 1.9 pF on the line. The settling bench read 199.45 ns at tt and gave no value at either ss corner.

## The pixel now

| Device | Type | W / L (um) | Role |
|---|---|---|---|
| TX | nfet_01v8 | 0.8 / 0.5 | transfer gate, long to cut DIBL |
| RST | nfet_01v8_lvt | 0.42 / 0.15 | hard reset from the boosted reset driver |
| SF | nfet_01v8_lvt | 1.5 / 0.15 | source follower |
| RS | nfet_01v8_lvt | 1.5 / 0.15 | row select, gate boosted about 0.43 V above VDD |
| CFD | nfet_01v8 | 1.0 / 1.0 | FD capacitor, gate on FD over an inverted channel at vss |

Gate areas add up to about 1.9 um2, and with contacts the devices take about 6 um2 of the 24 um2 cell. C_FD is about 10 fF, so k is about 0.08. The FD capacitor also keeps the kit's real junction leakage at 85 C (0.8 pA) from moving the settled output, see the note on floating diffusion creep. The full-scale charge of the photodiode model follows the larger FD (qfull = 4.1 fC).

The column load is 48/2, 30 uA at tt and about 24 uA at ss, 1.7 V, -20 C. The array load in the column wire model now uses the 1.5/0.15 row select, one drain contact a row.

## Time constant at ss, 1.7 V, -20 C

An AC scratch deck (follower and row select with floating diffusion held by a 1 GH inductor, the bias cell, the load, the column wire and 0.86 pF for Cin, current injected on the column) gives the column's own conductance and capacitance at 1 MHz.

| Quantity | Old pixel | New pixel |
|---|---|---|
| load current | 15.7 uA | 23.6 uA |
| follower gm | 0.41 mS (tt) | 0.36 mS |
| k (AC) | 0.70 (tt) | 0.27 without the FD capacitor |
| column conductance | 0.17 mS (tt) | 0.24 mS |
| column capacitance | 3.7 pF | 2.33 pF |
| tau | 30 ns (22 ns at tt) | 9.8 ns |

With the FD capacitor k falls to about 0.08 in the transient (fd_follow below), which helps further. The series row select costs about a third of the follower's conductance, which is why it is as wide as the follower.

## Settling bench

| Corner | t_settle_ns | col_settle_ns | fd_follow |
|---|---|---|---|
| tt | 109.27 | 86.42 | 0.078 |
| ss, 1.7 V, -20 C | 124.88 | 97.36 | 0.080 |
| ss, 1.7 V, 85 C | 129.27 | 102.75 | 0.076 |
| ff, 1.9 V, -20 C | no value (drift 0.220 mV) | 84.62 | 0.082 |

Runs: `signoff sim signoff/dartcol.toml settle --corner CORNER`. The tt and ss_cold rows were run before the photodiode model got its full well and the smaller cempty, the ss_hot and ff_cold rows after. col_settle_ns counts from the tx edge, so it includes the 30 ns transfer pulse.

At ff, 1.9 V, -20 C the settled output drifts by 0.220 mV over counts 85 to 98 while floating diffusion moves by only 0.025 mV/us. The column falls at 0.43 mV/us because vbcol is still recovering from the line's own column step, which couples onto it through the load's overlap capacitance (see the note on floating diffusion creep). The wider 48 um load couples more of the step than the 32 um one did. A cascoded load or a faster vbcol filter would remove it; neither is built.
