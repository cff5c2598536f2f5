# Lag after an overexposed line

The lag bench reads a dark line after a line at twice full-scale light (2 qfull at gain 1, 1.25 qfull at gain 4) against a dark line after dark, in % of the full-scale sample. With the pixel sized for its pitch it read 2.08 % (gain 1) and 2.10 % (gain 4) at tt, falling to about 0.6 % on the second dark line (run `signoff sim signoff/dartcol.toml lag --corner tt`).

Traces of that run show the cause. During the bright line's transfer floating diffusion falls to about 1.2 V, below the level that the transfer gate's channel takes with its gate at VDD (the photodiode node sits at 1.38 V while tx is high on a dark line). The transfer gate is then fully on, the photodiode node follows floating diffusion, and it is left at 0.62 V when tx closes against 0.72 V after a dark line. Every later transfer gives back part of that difference.

| Attempt | Change | lag g1 | lag g4 |
|---|---|---|---|
| 1 | full well of 1.3 qfull that spills into a drain | 2.08 % | 2.10 % |
| 2 | full well of 1.1 qfull | 2.04 % | 2.09 % |
| 3 | cempty from 0.5 fF to 0.1 fF, full well 1.1 qfull | 1.55 % | 1.67 % |

All three at tt, same bench. A fivefold cut in cempty removed only a quarter of the lag, and the first reading of the traces put the rest on floating diffusion's level at the end of the transfer.

## Floating diffusion is not below the channel

With the full well at 1.1 qfull, floating diffusion no longer reaches the transfer gate's channel. In the lag bench at tt it bottoms at 1.349 V during the bright transfer while the photodiode node ends the pulse at 1.138 V, so the transfer gate stays saturated. A scratch transient of the pixel alone (pixel4t with its transfer and reset drivers, the photodiode model, row select held at 1.2 VDD, an ideal 30 uA column sink and 2.3 pF) gives the same picture at every corner.

| Corner | FD low, 1 qfull | PD at end, 1 qfull | FD low, 2 qfull | PD at end, 2 qfull | lag after 1 qfull | lag after 2 qfull |
|---|---|---|---|---|---|---|
| tt | 1.426 V | 1.156 V | 1.246 V | 1.130 V | 1.25 % | 1.67 % |
| ss, 1.7 V, 85 C | 1.321 V | 1.197 V | 1.257 V | 1.076 V | 0.31 % | 1.80 % |
| ss, 1.7 V, -20 C | 1.191 V | 1.005 V | 1.095 V | 0.985 V | 0.86 % | 1.12 % |
| ff, 1.9 V, -20 C | 1.429 V | 1.215 V | 1.420 V | 1.197 V | 0.95 % | 1.21 % |

The lag is in % of the full-scale column step of the same run. The scratch's 2 qfull line at tt took 1.2 fC from the photodiode model's clamp on the rising edge of tx, which is why floating diffusion falls further there than in the bench. A line at exactly full scale, which never fills the well, leaves nearly as much lag as the overexposed one. The two candidate fixes therefore work on a margin that is already positive. A transfer-gate high level some 0.3 to 0.5 V below VDD would move the channel down by about 0.25 to 0.4 V (the body factor is about 1.3) and a smaller full well would raise floating diffusion's floor, but neither touches what the first dark line carries.

## Attempts on the transfer

The cause lies in the photodiode model's empty node, which sits in one of two states between lines (see the note on the photodiode's empty-node states). The attempts below were run in the scratch pixel transient.

| Attempt | Change, scratch pixel transient | lag after 2 qfull | full-scale column step |
|---|---|---|---|
| 4 | transfer-gate high level 0.2 to 0.9 V below VDD from an ideal supply, tt | 0.47 to 1.56 %, no trend | 298 to 449 mV |
| 5 | pinning voltage 0.5, 0.7, 0.8 and 0.9 V, tt | 1.46 to 1.62 % | 324 to 348 mV |
| 6 | clamp out of the way (vclamp = 3 V), every corner | 0.00 % at ss, -20 C and ff, -20 C, 1.98 % at ss, 85 C, -0.21 % at tt | 307 to 377 mV |

Attempt 6 with the transfer-gate high level 0.3 or 0.5 V below VDD gave 0.01 % at tt, 1.6 to 1.8 % at ss, 85 C and 0.00 to 0.56 % at the cold corners. A cempty of 0.05 or 0.02 fF stopped the transient with a timestep too small. None of these is built, and the lag row stays unmet.

A seventh attempt gave the photodiode model a restoring conductance that pulls the empty node
back to 0.45 V with a time constant of about 200 ns and fades out below the knee, so the node
would start every line from the same level without any change to the well's charge. The lag bench
(`signoff sim signoff/dartcol.toml lag --corner tt` and `--corner ss_hot`, on a scratch copy)
then read 2.12 % and 2.13 %, worse than without it, while the second dark line after the bright
one read 0.06 to 0.15 %. The first dark line still takes the charge that the falling tx edge
pushes into the well: from the end of a bright transfer the edge drives the node below the knee,
where the well's 40 fF swallows what the 0.2 fF overlap moves, and the restoring conductance is
off there by design. It is not built. What the model still lacks is an empty node that the
transfer gate's edges cannot drive into the well, as a depleted pinned diode's potential can't be.


## Attempts with the stored-well model

The photodiode model was then rebuilt as a stored charge behind a one-way barrier to the transfer
gate's source, which now has its drawn junction (see the note on the photodiode model with a
stored well). Each attempt below is the lag bench, `signoff sim signoff/dartcol.toml lag --corner
C`, with the model's parameters as given.

| Attempt | Model | Corner | lag g1 | lag g4 |
|---|---|---|---|---|
| 8 | vpinned 0.2 V, ttransfer 2 ns | tt | 2.14 % | 2.26 % |
| 8 | vpinned 0.2 V, ttransfer 2 ns | ss_cold | 2.02 % | 2.12 % |
| 9 | vpinned 0.7 V, ttransfer 2 ns | tt | 2.09 % | 2.21 % |
| 10 | vpinned 0.7 V, ttransfer 0.5 ns (built) | tt | 1.80 % | 1.92 % |
| 10 | vpinned 0.7 V, ttransfer 0.5 ns (built) | ss_hot | 2.04 % | 2.09 % |
| 10 | vpinned 0.7 V, ttransfer 0.5 ns (built) | ss_cold | 1.71 % | 1.80 % |
| 10 | vpinned 0.7 V, ttransfer 0.5 ns (built) | ff_cold | 1.62 % | 1.69 % |

A diagnostic run on a scratch copy of the bench with the built model, the bright lines' light
switched off as their tx rises instead of as it falls, read 0.66 % (gain 1) and 0.73 % (gain 4)
at tt. About 60 % of the lag is therefore the photocurrent still flowing through the transfer
gate when it closes, which holds the transfer gate's source some 90 mV lower than a dark transfer
leaves it (1.147 V against 1.238 V at tt, scratch transient of the column with the model of
attempt 8). The rest is the transfer gate's subthreshold tail, in which a dark line after a lit
one ends higher than the lit line did. Both are charge on the transfer gate's source and would be
the same in the drawn pixel, so no value of the model's own parameters meets the row. The row
stays unmet with its best figure.
