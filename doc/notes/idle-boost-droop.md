# Boosted row lines let down over a long idle

Both bootstrapped drivers (rstdrv and rsdrv) charge their boot capacitors only while their input
is low, and between lines the sequencer held rs and rst high for as long as the idle lasted. At
85 C the driver's own pull-down stack (the thick M7 over the off nfet_01v8 M8) leaks the boost
away. In the drivers, pixel, load and bias alone, with both inputs held high (`benches/idle/hold.sp`),
the reset line fell from 2.93 V to 1.58 V at ss_hot within 100 ms and the row line to the same
level, below VDD. Floating diffusion, held only by the reset device, settled 0.30 V low. At ff,
1.7 V, 85 C the lines reached 1.56 V within 10 ms. The first line after such an idle kept rst
high until count 14, so it reset floating diffusion from the drooped gate: at ss_hot to 1.388 V
instead of 1.666 V, and the full-scale column fell to 0.186 V, where the load leaves saturation.

No bench saw it, because every column bench starts from the idle state with the boot capacitors
charged by `.ic` and runs its lines within 2 us.

## Bench

The `idle` bench (`benches/idle.py`) first runs the sequencer's RTL through 5000 idle counts in
Icarus (`benches/idle/hold_tb.sv`) and takes the longest stretch over which rs and rst stay
high. A stretch as long as that run is taken as the whole idle, one second, long enough for the
lines to reach their floor at 85 C (the bench prints the reset line's drift over the last tenth
of the hold). The hold deck gives the reset line, row line and floating diffusion at the end of
those holds and 100 ns after the lines rise, and the whole column runs its first line from each
state, at gain 1 and full-scale light, with the sequencer built without its start-up wait. The
figure is the difference of the two samples in % of the 300 mV full scale, and the rows
idle_first_line (ss_hot) and idle_first_line_ff_hot_low (ff, 1.7 V, 85 C) hold it to 0.1 %.

Two things in the first-line deck are there only to start it in the held state. The
co-simulation's outputs start at 0 and reach the idle phases a few nanoseconds in, long enough
to refresh both drivers, so an OR with a bench signal holds rs and rst high for the first 20 ns.
The sequencer's start-up wait dropped rst for four counts, so the deck runs a build of the same
RTL with no wait (WARMUP_REFRESHES = 0, `make cosim`). The transfer gate's source starts at its
tt resting level in both runs, because its drift over a long idle belongs to the photodiode
model. At a 1 ns maximum step two runs from all but equal states read 0.14 mV (0.05 %) apart, so
the deck runs at 0.2 ns.

## Attempts

The figures of the first two lines are from `signoff sim signoff/dartcol.toml idle --corner
ss_hot` and `--corner ff_cold --at vdd=1.7 --at temp=85`, with the sequencer of each attempt put
in place for the run; the third is the clean-clone CI run of 67b9956.

| Sequencer | ss_hot | ff, 1.7 V, 85 C |
|---|---|---|
| as it was (rs and rst held through the idle, rst low for four counts in the start-up wait) | 2.057 % | 1.025 % |
| 1. every line drops rst for counts 1 to 4 and resets floating diffusion from count 5, idle held | 0.096 % | 0.110 % |
| 2. rs and rst refreshed every 100 idle counts, a row start in the rst drop waits a count | 0.00003 % | 0.00007 % |

The first attempt restores the reset driver's boost before it resets floating diffusion, which
takes away the reset error, but the column still idles low, because the drooped row line and
floating diffusion hold it there (0.48 V against 0.77 V at ss_hot). When the line lifts it, the
load's overlap kicks the gate filter (vbcol about 2 mV high at shr), and the full-scale swing
reads about 0.3 mV short: 0.096 % is met with 4 % to spare and 0.110 % is missed. Scratch runs
of that attempt at a 1 ns step, which read to about 0.05 %, carried one level of the held state
at a time: the drooped reset line alone cost 0.001 and 0.005 % (ss_hot, ff hot), floating
diffusion alone 0.073 and 0.023 %, and the row line alone 0.026 and 0.080 %. Only an idle that
keeps the column at its reset level removes that.

## Fix

The sequencer keeps counting while idle and, every 100 counts, drops rs for one count and rst
for the next four, as a line does: rs with rst high, so floating diffusion never floats with
its row deselected, and rst with rs high. The longest hold is then 99 counts for rs and 96 for
rst, and at ff, 1.7 V, 85 C the lines droop by 1.1 and 2.3 mV over it. The refresh replaces the
four-count rst pulse of the start-up wait, which it covers.

A row start that comes while the refresh holds rst low waits one count, in which rst rises, and
its line starts a count late with the gain that came with it. Starting at once would have rs
fall in the count that rst rises, which lifts floating diffusion above VDD. In a scratch run of
the first-line deck at ff, 1.7 V, 85 C with the row start moved into a refresh (1.073 us against
1.053 us), the line started 30 ns later, the reset line reached 2.796 V against 2.799 V, and
floating diffusion reset to the same 1.6644 V. The sequencer's testbench has that case and
counts a failure for rs or rst high through 100 idle counts.

## The other benches

The refresh adds an rs edge about 1 us into every column bench's idle. The settle, headroom,
power and crosstalk benches and the power-up benches found their lines by counting rs rising
edges from 100 ns, so in the clean-clone CI run of 2a3f725 the settle bench's post stopped with
'marks out of order' at every corner and the others measured a line early. They now take the
same instants from shs, which does not move while idle.

The lines themselves are unchanged, and only the idle before the first one differs. In the
clean-clone CI run of 67b9956 against that of efa4c7f, settle at ss_hot went from 116.07 to
116.12 ns, first_line_readout at ff_cold from 0.044 to 0.051 %, crosstalk from 14.05 to 12.85
uV, and inl_g1 from 0.049 to 0.069 % at ff_cold (from 0.021 to 0.049 % over the corners to 0.025
to 0.069 %). The gain-1 residuals of that run are a line-to-line scatter of up to 0.21 mV with
no curvature, about the size of the spike at the phase edges where the CDS benches read the
column (note on the column edge spike); how the idle moves that scatter was not taken further.
