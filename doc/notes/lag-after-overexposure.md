# Lag after an overexposed line

The lag bench reads a dark line after a line at twice full-scale light (2 qfull at gain 1, 1.25 qfull at gain 4) against a dark line after dark, in % of the full-scale sample. With the pixel sized for its pitch it read 2.08 % (gain 1) and 2.10 % (gain 4) at tt, falling to about 0.6 % on the second dark line (run `signoff sim signoff/dartcol.toml lag --corner tt`).

Traces of that run show the cause. During the bright line's transfer floating diffusion falls to about 1.2 V, below the level that the transfer gate's channel takes with its gate at VDD (the photodiode node sits at 1.38 V while tx is high on a dark line). The transfer gate is then fully on, the photodiode node follows floating diffusion, and it is left at 0.62 V when tx closes against 0.72 V after a dark line. Every later transfer gives back part of that difference.

| Attempt | Change | lag g1 | lag g4 |
|---|---|---|---|
| 1 | full well of 1.3 qfull that spills into a drain | 2.08 % | 2.10 % |
| 2 | full well of 1.1 qfull | 2.04 % | 2.09 % |
| 3 | cempty from 0.5 fF to 0.1 fF, full well 1.1 qfull | 1.55 % | 1.67 % |

All three at tt, same bench. The empty node's charge is not the main carrier, since a fivefold cut in cempty removed only a quarter of the lag. The remaining part follows floating diffusion's level at the end of the transfer, so the fix is more margin between floating diffusion at full well and the transfer gate's on channel. That needs either a lower transfer-gate high level or a smaller FD swing per full-scale charge, and neither is built. The lag row stays unmet.
