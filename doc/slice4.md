# Four-column slice

The slice (`slice4` in `spice/slice4.spice`) puts four columns on one bias cell and one vocm
buffer. Each column is `column` in `spice/dartcol.spice`, which holds the same row drivers,
pixel, column load and column amplifier as `dartcol` but takes the bias lines and vocm as ports.
`dartcol` itself is unchanged, so every single-column bench still probes the same nets. The nine
phases come from one sequencer and are shared by the four columns, and each column has its own
phase drivers, row drivers and reset driver. The reference input is one line for the slice, and
so is rst_n, which the shared bias cell takes to short the vbcol filter while the sequencer is
held in reset.

| Shared line | Driven by | Users in each column |
|---|---|---|
| vbp, vbpc | bias | OTA tail, PMOS sources and their cascodes |
| vbn, vbnc | bias | OTA sinks and their cascodes |
| vbcm | bias | CMFB refresh |
| vbcol | bias | column load, through a filter of its own |
| vocm | vocm buffer | CMFB refresh, Cf plates, gain-1 units |
| vref | testbench | reference side of the capacitor array |
| rs rst tx shr cfr gsel shs cm1 cm2 | sequencer | phase and row drivers |

Each of these lines gets 45 fF of estimated wire load, 15 fF for each of the three amplifiers it
crosses beyond the first (about 150 um of metal1 at 0.09 fF/um from Magic's nominal met1 area
and fringe values). The bias and vocm buffer are grouped with their line loads as `slicebias`,
which the start-up bench uses alone.

## Column-load filters

A column that steps by full scale at tx pulls its load's drain down by about 200 mV, and the
drain overlap kicks the load's gate. With one vbcol node for four loads that kick lowered every
column's load current inside the line, and every dark column moved by about 1.16 mV at the
column (`doc/notes/slice-load-gate-crosstalk.md`). Each load's gate therefore sits behind its own
filter, the leaf cell `loadfilter` (`xschem/loadfilter.sch`), 1 MOhm of res_high_po (W = 0.35 um, L = 1000 um) and a 24 x 24 um MIM
capacitor like the bias cell's own vbcol capacitor. The kick then stays on its own column, whose
gate node has about the capacitance it has in a single column, and the filter passes no DC
current. The filter's time constant is about 1.7 us, so the gate follows the shared line between
lines but not within one.

## Column wires and their coupling

The testbench's column wires (`benches/lib/slice_wires.spice`) follow the single-column model
(`colwire`): a 2.5 mm met2 line of about 640 Ohm in four sections, with the 511 unselected rows'
row-select devices lumped in each section. The columns sit at the 4.9 um pixel pitch. A wire of
0.5 um (the width that 640 Ohm gives at met2's 125 mOhm/sq) leaves 4.4 um to its neighbour.

The coupling comes from the sidewall rule of the kit's Magic tech file, `defaultsidewall allm2
metal2 50 0.3` in the nominal ngspice extract style, which gives 50 aF/um / (4.4 um + 0.3 um) =
10.64 aF/um. We checked it by extracting three such wires, 200 um long, with Magic in the nominal,
high and low capacitance styles:

| Extract style | Coupling per neighbour | Over 2.5 mm |
|---|---|---|
| ngspice() (nominal) | 10.64 aF/um | 26.6 fF |
| ngspice(hrhc) | 8.85 aF/um | 22.1 fF |
| ngspice(lrlc) | 8.28 aF/um | 20.7 fF |

The nominal style gives the largest value, so the slice uses it, 6.65 fF per section between
neighbouring wires. `colwire`'s 0.225 pF per section is the wire's whole capacitance with its
neighbours taken as ground, so each wire keeps that total and moves 2 x 6.65 fF of it from ground
onto its neighbours. The two outer wires keep their outer share as a capacitor to ground, as if
the fifth and zeroth neighbours were grounded wires. A dark neighbour would move in the same way
in the reference line and in the test lines, so its share would cancel from the crosstalk, and a
grounded one is the same load without a fifth column.

The column line is driven by its source follower, so the coupled charge is taken back within the
line and the wires hardly matter: in the bench below a dark column with two lit neighbours moves
no more than one with one lit neighbour.

## Crosstalk bench

`benches/crosstalk.sp` runs the slice through the sequencer at gain 4 for four lines. Line 0
settles the slice after the sequencer's idle refreshes, line 1 is dark everywhere and is the
reference, line 2 lights column 1 between dark columns, and line 3 lights columns 1 and 3 around
a dark column 2. Each dark column's sample is compared with its own sample in line 1, and the
change over the gain of 4 is its crosstalk referred to the column.

| Figure | Meaning |
|---|---|
| lit1_col0_uv, lit1_col2_uv | neighbours of the lit column 1 |
| lit1_col3_uv | second neighbour of column 1, through the shared lines only |
| lit13_col0_uv | column 0 with lit column 1 beside it, columns 1 and 3 lit |
| lit13_col2_uv | column 2 between lit columns 1 and 3 |
| xtalk_uv | the largest magnitude of the five |
| lit1_step_mv, lit13_step_mv | column step of the first lit column in each test line |
| p_column_uw | mean supply current of the slice over the dark line, times VDD, over 4 |

The photodiode model is read again in every line, so the deck switches the light on 20 ns after
the previous line's sample rather than as its tx closes, as the pattern benches do. Light that
arrives between tx and shs pulls the empty photodiode node down and moves that column's own
sample, which in the first runs showed up as 26 uV (tt) and 73 uV (ss_hot) on the column whose
light came on.

The row is held at ss_hot alone, to keep CI within its time. Of the two corners looked at, ss_hot
gave the larger figure with both neighbours lit (-18.5 uV against -16.4 uV at tt, before the
light timing was moved). The limit of 200 uV is a tenth of a percent of the gain-4 full scale at
the column, about one step of a 10-bit conversion of the 800 mV output, and below the read noise.

The run took 14 min 54 s at ss_hot alone on one core with the analog clock of the first bench,
and 10 min 25 s once the clock moved to the sequencer's digital side. The
sequencer holds off the first row for about 1.9 us of idle refreshes, and the four lines after
it cost about 130 s of simulation per microsecond. The deck uses KLU, which is about 1.5 times
faster than Sparse 1.3 here, and starts with a 1 ps step because KLU stops with a timestep too
small in the first nanoseconds when the run starts with 0.1 ns.

## Start-up

`benches/startup_slice.sp` is the single-column start-up bench with four columns' loads on the
shared lines: each column's OTA tail, sources, cascodes and sinks as copies of the OTA's
devices, its column load behind its filter, and 0.4 pF on vocm. The definition of t_start_us is
the same: time from the end of the supply ramp until the reference and every tail current are
within 2 % of the operating point solved with `.nodeset` at the intended state, with the
start-up branch below 1 % of the reference, over ramps of 10 us and 1 ms.

With the bias cell's vbp filter as first drawn for one column, the four tails settled about four
times slower than in one column and the slice started in 5.093 us at ss_cold. The filter
resistor is now half as long (`doc/notes/slice-startup-vbp-line.md`), and the row is met at every
corner.

## Results

From the clean-clone CI run of 67b9956 (`.ci/run`), with the drawn OTA, CMFB and capacitor array
extracted and the other blocks from their schematics:

| Figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| startup_slice.t_start_us (at most 5) | 1.265 | 0.847 | 3.333 | 1.243 |
| crosstalk.xtalk_uv (at most 200) | | 12.85 | | |
| crosstalk.p_column_uw | | 368.7 | | |

At ss_hot the crosstalk bench gives 12.85 and 12.50 uV on the neighbours of the lit column 1
(columns 0 and 2) and 12.63 uV on the far column 3, and 7.65 uV (column 0) and 7.45 uV (column 2,
between two lit columns) with columns 1 and 3 lit. In the run of efa4c7f, before the sequencer
refreshed the row drivers while idle, the same figures were 14.05, 13.68, 13.83, 8.90 and 8.68 uV. The lit columns step by 177.3 mV and sample
705.2 mV. The far column moves as much as the neighbours, so what is left comes through the
shared lines rather than the wires. In the clean-clone CI run of fe401bc, before the bias lines
were mirrored at 1:7.5 to 1:15 and the column load went to 45 uA, the figure was 20.53 uV, the
slice started in 4.499 us at ss_cold, and a column took 331.0 uW at ss_hot.

Commands: `signoff sim signoff/dartcol.toml startup_slice --corner C` and
`signoff sim signoff/dartcol.toml crosstalk --corner ss_hot`.
