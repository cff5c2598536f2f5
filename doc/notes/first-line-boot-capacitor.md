# First line after an unpowered start

The reset driver (rstdrv) charges its boot capacitor only while its input is low, and the
sequencer held rst high from rst_n on, through the whole start-up wait. After an unpowered
start the first line therefore reset floating diffusion from an empty boot capacitor. In a
scratch run of the power-up bench at tt (gain 4, 0.3 of full-scale light on every line, rst_n
released at the end of a 10 us supply ramp) the reset gate reached only 1.64 V on the first line
against 3.15 V on the third, floating diffusion reset to 1.15 V against 1.76 V, and the column's
reset level was 0.51 V against 1.02 V. The second line is normal, because rst falls at count 14
of the first. The power-up benches could not see this, because they started from the idle state
with the driver charged (.ic).

## Fix

The sequencer now drops rst for four counts in the second refresh of the start-up wait (idle
counts 3 to 6 after rst_n is released), with rs held high, so floating diffusion floats only
with its row selected. The reset gate then reaches 3.15 V on the first line and floating
diffusion resets to 1.764 V, as on later lines. The testbench checks the pulse against its
reference, and counts a failure for a first line with no rst pulse before it and for any count
with rst low while rs is low (see the sequencer's document).

The row-select driver starts the same way but needs no pulse. Its boot capacitor is charged at
count 0 of every line, the first one included, so the row line is boosted (2.23 V at tt) from
count 1 on. Before the first line it idles at 1.33 V and holds the column at 0.64 V instead of
about 1.0 V. A scratch variant that also dropped rs for one count in the wait gave 1.36 % of
full scale on the first line against 1.29 % without it (same bench, rst_n released at the end
of the ramp), so that idle level costs nothing that the bench can see.

The sequencer's own checks after the change, run once each:

| Run | Figures |
|---|---|
| `signoff sim signoff/dartcol.toml seq_tb --corner tt` | 0 failures, 0 unknown outputs |
| `sh tb/run_seq_tb.sh` in a scratch copy with the planted transfer-window fault applied | 11 failures, 0 unknown outputs |
| `signoff sim signoff/dartcol.toml seq_flow --corner tt` | 0 route violations, setup and hold slack 3.949 and 0.428 ns slow, 6.060 and 0.250 ns fast |
| `signoff sim signoff/dartcol.toml model --corner tt` | agree_mv 0.179 mV |

The testbench, compiled in Icarus against the sequencer without the pulse, counted 10
failures.

## Bench

Both power-up benches now start unpowered. The supply ramps from 0 V in 10 us, rst_n is
released 5 us after the ramp ends, and the first accepted row start comes 1.6 us later. The
light is 0.3 of the photodiode model's full scale from 1 us before the first transfer, so every
line collects the same charge. Besides the common-mode error, the benches print the first
line's sample against the third line's in % of the 800 mV gain-4 full scale
(sample_error_pct), and the row first_line_sample holds powerup_low's to 0.1 %.

rst_n waits 5 us because the specification's start-up row gives the bias that long, and the
column can't run before its bias. With rst_n released at the end of the ramp, ss_cold failed
both common-mode rows (288 mV with vcmfb starting at 0 V, 310 mV from the supply) and read the
first sample 11.3 % of full scale low (327.5 mV against 418.2 mV). The vocm buffer's output was
at 0.57 V when the first line began and reached 0.77 V only about 4 us after the ramp, so the
CMFB had been refreshing towards a moving target. The start-up row does not see this, because
it judges the reference and tail currents only. The datasheet should say that rst_n is held
low for 5 us after the supply is up.

The photodiode's well starts at 0.25 V, the level that a transfer leaves it at tt. Started at
1.0 V, the node's own 0.4 fF (mostly the transfer gate's source junction) took a quarter of the
first line's charge before the well began to fill, and the first sample read 12 % of full scale
low with the fix, 15 % without it. Most of the 12 to 13 % that the design review gave for this
fault came from that start, not from the reset driver. With the well started at 0.25 V, the
empty boot capacitor alone cost the first line 36 mV (4.5 % of full scale) at tt.

## Figures

Every run is `signoff sim signoff/dartcol.toml BENCH --corner C` on the extracted core, with
BENCH powerup_low (vcmfb starting at 0 V) or powerup_high (at the supply). The rows with rst_n
released at the ramp's end (50 ns after it) are from the bench of commit a256637, and the
sequencer before the fix was run with that bench in a scratch copy. Both benches print
sample_error_pct, and the row judges powerup_low's.

| Corner | Sequencer | rst_n released | sample error, low / high | common-mode error, low / high |
|---|---|---|---|---|
| tt | before the fix | at the ramp's end | 3.15 % / | 0.43 mV / |
| tt | with the pulse | at the ramp's end | 1.32 % / 1.32 % | 0.81 mV / 1.03 mV |
| ss_hot | with the pulse | at the ramp's end | 1.64 % / 1.67 % | 0.57 mV / 1.77 mV |
| ss_cold | with the pulse | at the ramp's end | 11.34 % / 12.67 % | 288.0 mV / 310.3 mV |
| ff_cold | with the pulse | at the ramp's end | 0.60 % / 0.56 % | 2.64 mV / 2.55 mV |
| tt | with the pulse | 5 us after | 0.456 % / 0.469 % | 4.08 mV / 4.44 mV |
| ss_hot | with the pulse | 5 us after | 1.123 % / 1.081 % | 5.62 mV / 5.23 mV |
| ss_cold | with the pulse | 5 us after | 0.415 % / 0.465 % | 6.37 mV / 6.91 mV |
| ff_cold | with the pulse | 5 us after | 0.287 % / 0.269 % | 3.35 mV / 2.93 mV |

The 1 ms ramp is too long for CI, because the sequencer's link needs a 1 ns maximum step (about
35 minutes a run). It was run once at tt in a scratch copy with ramp = 1m in
`benches/powerup_low.sp` and rst_n released 50 ns after the ramp, by the same command.

## The load's gate filter and the bench's light

Two causes were left after the pulse: the column load's gate line (vbcol), still charging
through the bias cell's MOS-resistor filter (some 9 MOhm on a 24 x 24 um MIM) when the lines start, and
the photodiode model's starting level. With tx high for two counts (43 and 44), the run of
`signoff sim signoff/dartcol.toml powerup_low --corner tt` on 9ad96d0 read 0.466 %. In a copy of
that deck with vbcol saved, vbcol was 0.597 V when rst_n rose, 0.615 V on the first line and
0.623 V on the third, still 37 mV short of its diode (0.660 V).

The bias cell now shorts that filter while rst_n is low (M54, minimum nfet, from a minimum
inverter on the new rst_n pin), so the filter's capacitor follows the diode while the generator
starts and the sequencer is held. In copies of the same deck run in ngspice alone (tt):

| Change | vbcol first / third line | sample first / third | sample error |
|---|---|---|---|
| none | 0.6146 / 0.6225 V | 396.89 / 400.62 mV | 0.466 % |
| fast start | 0.6630 / 0.6626 V | 378.89 / 385.69 mV | 0.851 % |
| fast start, light from 1 us before the first tx fall, source at 0.4925 V | 0.6638 / 0.6634 V | 385.83 / 385.74 mV | 0.011 % |
| light and source as above, no fast start | 0.6143 / 0.6226 V | 404.06 / 400.73 mV | 0.417 % |

With the load's gate settled, the second and third lines read alike (385.66 and 385.69 mV), and
what was left was the bench. Its light started 9 ns short of one line time before the first
transfer ends (the first line collected 0.99 of the charge of the later ones), and the
transfer gate's source started at 0.51 V, its resting level with tx high for three counts, not
0.4925 V as with two. Both are mended in the bench. From the first line on vbcol sits
about 4 mV above its diode (M54's opening and the column's own swing through colload), and
stays there on the later lines.

`signoff sim signoff/dartcol.toml powerup_low --corner C` with the fast start and the mended bench
(the clean-clone CI run of efa4c7f gives the same figures):

| Corner | sample error | source before the first / third transfer | FD swing first / third | readout error | common-mode error |
|---|---|---|---|---|---|
| tt | 0.021 % | 0.4894 / 0.4925 V | 116.48 / 116.39 mV | 0.018 % | 3.34 mV |
| ss_hot | 1.526 % | 0.4739 / 0.5300 V | 120.27 / 116.56 mV | 0.020 % | 5.04 mV |
| ss_cold | 1.003 % | 0.4919 / 0.4543 V | 113.28 / 115.75 mV | 0.019 % | 5.47 mV |
| ff_cold | 1.398 % | 0.4910 / 0.4306 V | 113.10 / 116.38 mV | 0.044 % | 1.33 mV |

The readout error scales each line's sample by its floating diffusion swing, so it is what the
bias, drivers, load and amplifier add to the first line, and the row first_line_readout holds it
to 0.1 %. The planted fault that labels M54's gate vss, so the switch never closes, fails
that row at every corner (0.311 to 0.357 % in the clean-clone CI run of efa4c7f).

## What is left

first_line_sample is met at tt and missed at the other corners, by the photodiode model alone.
The transfer gate's source rests between lines at a level that moves with the corner (0.431 to
0.530 V), the bench starts it at tt's, and the first transfer gives floating diffusion the
difference times the node's 0.4 fF, about 0.05 % of full scale a millivolt. The deck can't start
the node at each corner's level without knowing the corner, and the node's level after a
transfer depends on the level before it, which is the same property that leaves lag and
repeatability unmet (note on the photodiode model with a stored well). A transfer in the start-up
wait was tried in a scratch copy of the sequencer (tx high for two counts inside the rst pulse,
tt): it left the source at 0.5235 V from a 0.4894 V start and at 0.4880 V from 0 V, so one
transfer does not set the node either. The row stands in `signoff/pending` with its figures.
