# Transfer pulse shortened to two counts

## Failure

With the stored-well photodiode model merged and the bias lines at 1:7.5 to 1:15, settle at
ss_hot was 120.91 ns against the 120 ns stretch limit (`signoff sim signoff/dartcol.toml settle
--corner ss_hot`, tx at counts 43 to 45); tt read 100.43 ns, ss_cold 112.98 ns, ff_cold 87.32 ns.
The settling time is measured from the transfer to the sample, and the transfer held the column
for three counts.

## Cause

The plan's three counts were chosen before the photodiode model's transfer was known. The
stored-well model (photodiode model note) gives a transfer time of about 0.5 ns, derived from
diffusion across the well, so the third count of tx moves no charge and only delays the column's
step.

## Fix

tx is high for counts 43 and 44 and falls at 45 (rtl/sequencer.sv; the testbench's window and the
planted transfer-window fault follow). The sequencer's testbench reads 0 failures and 0 unknown
outputs at tt and 11 failures with the planted fault. In a scratch clone with this change, settle
at ss_hot read 116.27 ns and at ss_cold 108.3 ns, and cds_g4 at ss_hot read 16 levels with INL
0.0555 % and a 203.86 mV swing, so the charge still moves within the shorter pulse. The figures
on main are in the README's results table with the run that made them.

## Cost

The shorter pulse ends the transfer earlier in the transfer gate's subthreshold tail, so more
charge stays on the gate's source junction, and the two rows of our own that this charge sets
got worse. Lag at tt went from 1.80 % (gain 1) and 1.92 % (gain 4) of full scale with three
counts (bb48b33) to 3.50 % and 3.26 % with two (`signoff sim signoff/dartcol.toml lag --corner
tt` on 9ad96d0). In the clean-clone CI run of 7150b8b lag is 3.38 to 3.60 % at the four corners
(1.69 to 2.09 % before) and repeatability 16.4 to 20.1 mV (11.4 to 15.3 mV before). Both rows
missed by a factor of ten or more with three counts, and neither is met by the pulse's length,
so settle, the specification's headline, was given the count. Both stay in `signoff/pending`.
