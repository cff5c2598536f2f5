# The clock made on the digital side

The column benches took 2 to 7 minutes each, and a larger maximum time step hardly helped:
`cds_g4` at tt took 364, 316 and 304 s with a maximum step of 0.2, 0.5 and 1 ns. The time step
was held down by the clock. It was an analog pulse source through 50 Ohm onto 0.5 pF and into the
sequencer's adc_bridge, so every 10 ns period brought four breakpoints, and ngspice restarts with
a short step after each of them.

The clock drives nothing but the sequencer, which runs in Icarus, so it is now a d_osc inside the
bench's sequencer subcircuit (benches/lib/sequencer.spice), with no analog node at all. The
phases still leave through the dac_bridge with 0.3 ns edges and 1.5 kOhm into the column's phase
drivers, and rst_n, row_start and gain4 still come in as analog sources through 50 Ohm. The
oscillator's phase puts its rising edges at the sequencer 1.27 ns into each period, where the
analog clock's were, so every fixed time in the decks still lines up: shr opens at 3.3124 us in
the offset bench against 3.3125 us before.

`signoff sim signoff/dartcol.toml offset --corner tt --samples 0` took 117.9 s before and 72.6 s
after, and gave -0.304 and -0.322 mV before and -0.325 and -0.335 mV after (gain 1 and gain 4).
