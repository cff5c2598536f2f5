# Sequencer

The sequencer (`rtl/sequencer.sv`) makes the nine phases of the column from a 100 MHz clock. A
row start runs one line of 100 counts (1 µs), and a decoder turns the count into the phases,
which leave the block as one registered vector. Between lines the sequencer idles with the row
selected and its pixel in reset, the amplifier in reset and the CMFB refreshing, and every 100
counts it recharges both bootstrapped row drivers. A line can therefore start after an idle of any
length, on the clock edge that samples its row start or, during four counts of each 100, one
count later. The array shares one sequencer, and in ngspice it runs through d_cosim and Icarus.

## Ports

| Port | Direction | Width | Function |
|---|---|---|---|
| clk | input | 1 | 100 MHz clock, one count a period |
| rst_n | input | 1 | asynchronous reset, active low |
| row_start | input | 1 | starts a line, one clock wide |
| gain4 | input | 1 | gain of the line (1 for gain 4, 0 for gain 1), sampled with the row start |
| phase | output | 9 | phases, bit 0 to 8: rs, rst, tx, shr, cfr, gsel, shs, cm1, cm2 |

## Line timing

Count 0 begins on the clock edge that samples the row start (one edge later if an idle refresh
holds rst low then, see Row starts), and each phase changes on the clock edge that begins its
count.

| Phase | Bit | High from count | Low at count |
|---|---|---|---|
| rs | 0 | 1 | 0 of the next line |
| rst | 1 | 99 | 14 of the next line |
| tx | 2 | 43 | 45 |
| shr | 3 | 1 | 40 |
| cfr | 4 | 1 | 41 |
| gsel | 5 | changes at 2 (high for gain 1) | |
| shs | 6 | 20 | 65 |
| cm1 | 7 | 2, 6, 10 ... 30, one count each | |
| cm2 | 8 | 4, 8, 12 ... 32, one count each | |

At count 0, shr and cfr keep the value they had, so a line started from idle keeps the amplifier
in reset and a line that follows another keeps it open until count 1. gsel keeps the previous
line's gain until count 2, where shr is high.

Three phases differ from the line timing of the Dartcol architecture. tx is high for two counts, 43
and 44, not three: the photodiode bench model's transfer time comes from the device (about 0.5 ns,
see the photodiode model's note) and the freed count goes to the column's settling. rs stays high through
count 99 and falls at count 0, so the column sits at its reset level while idle, and the switch
to the next row is one count long. rst rises at count 99 instead of 4 and stays high through
count 13, so floating diffusion is held at VDD whenever rs is low. When both changed in the same
count, the follower's source jumped as its current stopped and carried floating diffusion 0.1 V
above VDD before the reset device turned on.

The phases that must not overlap are at least one count apart: cm1 and cm2, and tx with each of
rst, shr, cfr, cm1 and cm2. shr opens one count before cfr.

## Idle, start-up and reset

While no line runs, rs, rst, shr and cfr are high, tx and shs are low, and gsel keeps its value,
except for the refresh of the row drivers below. cm1 is high one count after the sequencer goes
idle and cm2 two counts later, every four counts.

The count keeps running while idle, from idle count 0 on the first edge after a line or after the
release of rst_n. In idle count 0 and every 100 counts after it rs is low for one count, and in
idle counts 1 to 4 rst is low, as in a line. Both row drivers are bootstrapped and recharge their
boot capacitors only while their input is low, and at 85 C their pull-down leaks a held boost
away. Held high through a second at ss_hot, the reset and row lines fell from 2.93 and 2.12 V to
1.58 V, below VDD, floating diffusion settled 0.30 V low, and the first line after that idle read
2.1 % of full scale low (`idle` bench, note on boosted row lines over a long idle). With the
refresh neither line is held for more than 99 counts. rs falls while rst is high, and rst falls
only while rs is high, so floating diffusion is never left floating with its row deselected.

rst_n puts the phases in this idle state at once, with gsel low (gain 4), and restarts the
start-up wait. After rst_n is released the sequencer ignores row starts until 40 idle CMFB
refreshes have run, which is 160 counts (1.6 µs). A row start sampled on the 160th rising clock edge after
the release is the first one accepted. Note that count 0 of that line takes the place of the 40th
idle cm2 pulse, so 40 cm1 pulses and 39 cm2 pulses precede it.

The refresh right after the release also charges the reset driver's boot capacitor, which is
empty after power-up, before the first line. Without an rst pulse in the start-up wait the first
line after power-up reset floating diffusion from the empty capacitor: in the power-up bench at tt
the reset gate reached 1.64 V instead of 3.15 V and the first line's sample came out 36 mV (4.5 %
of full scale) low.

## Row starts

A row start is accepted while the sequencer is idle (after the start-up wait) or in count 99,
which runs the next line back to back. A row start in any other count is ignored. A line with no
row start in its count 99 returns the sequencer to idle. gain4 is sampled only with the row
start, so it may change during the line.

A row start that comes while an idle refresh holds rst low (idle counts 1 to 4 of each 100)
waits one count. rst rises on the edge that samples it, and count 0 begins on the next edge, with
the gain taken with the row start. Count 0 drops rs, and when rs fell in the same count as rst
rose, the follower's source jumped as its current stopped and carried floating diffusion 0.1 V
above VDD before the reset device was on. In a scratch run of the idle bench's first-line deck at
ff, 1.7 V, 85 C with the row start in a refresh, the reset line reached 2.796 V against 2.799 V
for a row start outside it, and floating diffusion reset to the same level.

## Testbench

The testbench (`tb/seq_tb.sv`) drives the column model (`model/dartcol_model.sv`, ideal
parameters) with the sequencer. A behavioural pixel in the testbench drives the column line. Its
floating diffusion resets to 1.5 V through rst, tx moves the row's photodiode signal onto it with
a 2 ns time constant, and the column follows floating diffusion less 0.77 V with a 12 ns time
constant while rs is high and falls towards 0.2 V while rs is low. Each line selects the next row,
whose light is taken from a table of 16 values between 0 and 190 mV of column swing, and an idle
refresh keeps the row it has.

The stimulus is fixed and counted in clocks. It covers the following cases:

- row starts on clocks 1, 80 and 159 after the release of rst_n, which must be ignored, and the
  first line on clock 161
- row starts at counts 50 and 98 of a line, and at count 10 of the next, which must be ignored
- a line with no row start behind it, 38 idle counts, and a row start on the first idle count
- lines back to back with the gain changed from line to line (4 then 1, and 1, 4, 4, 1, 4),
  and gain4 changed during a line
- a line with no row start behind it and a row start in the third idle count, while the refresh
  holds rst low, which waits a count, with gain4 changed in that count
- rst_n asserted between clock edges at count 57, and the start-up wait again, with a row start
  on clock 158 ignored and one on clock 160 accepted

A reference written from the timing table above follows the row starts and gives the expected
phase vector for each count. The testbench checks, in the middle of each count:

| Check | Counted as |
|---|---|
| every phase against the reference | one failure for each wrong bit in each count |
| the pairs that must not overlap, at least one count apart | one failure for each pair and count |
| gsel changes only while shr is high, and shr opens before cfr | one failure each |
| the model's sample at count 65 within 0.5 mV of the line's gain times its light | one failure for each line |
| the model's gain equals the gain asked for with the row start | one failure for each line |
| at least 40 idle cm1 pulses before the first line after a reset | one failure |
| an rst pulse in the start-up wait before the first line after a reset | one failure |
| rs, and rst, high through 100 idle counts | one failure each time |
| rst high whenever rs is low | one failure for each count |
| the idle phases 1 ns after rst_n falls | one failure |

The reset test (`tb/seq_reset_tb.sv`) starts with the clock, rst_n, row_start and gain4 all
unknown, and asserts rst_n before the first clock edge, with row_start and gain4 still unknown.
It then asserts rst_n in each of the 100 counts of a line, at both gains, from idle and back to
back, at offsets from 0 to 9 ns after the clock edge, and sets row_start and gain4 unknown while
rst_n is held. From the first assertion on it checks the outputs 1 ns after every clock edge and
after every assertion, and counts each check that finds an unknown bit.

Note that rst_n must fall before the first clock edge. A clock edge while rst_n is unknown takes
the else branch of the flip-flops' reset test in simulation, which can clear a register that the
reset leaves out.

## Running the benches

`tb/run_seq_tb.sh` compiles and runs both benches and prints `failures` and `unknown_outputs`.
It exits with an error and prints no figure when a bench does not compile, stops with an error,
or does not reach its end (each bench stops itself after a fixed number of clocks). Both figures
are judged by the rows seq_bench and seq_reset as the bench seq_tb. `make seq` runs the script
alone.

| Run | failures | unknown_outputs |
|---|---|---|
| `signoff sim signoff/dartcol.toml seq_tb --corner tt` | 0 | 0 |
| the same, in a copy with the planted transfer-window fault | 12 | 0 |

The first run sampled 11 lines and made 53861 reset checks. The planted fault
(`tests/faults/seq_tx_window.patch`) ends tx at count 46, and the testbench counts one wrong tx
bit in each of the 12 lines that reach count 45.
