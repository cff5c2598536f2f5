# Photodiode model with a stored well

The photodiode bench model (`benches/lib/ppd.spice`) now keeps the photo electrons as a stored
charge behind a one-way barrier to pd, the transfer gate's source. The charge is a state variable
on a capacitor inside the model. Electrons cross the barrier only while pd sits above the well's
potential (vpinned less the charge on cwell), at a rate of Q/ttransfer, so the current falls to
zero with the charge and every transfer empties the well. Nothing crosses back, so what the
falling tx edge pushes onto pd stays on pd and reaches floating diffusion at the next transfer.
The model puts no capacitance on pd. The node is the transfer gate's source junction as drawn in
pixel4t (as = 0.232 um2, ps = 2.18 um, a contacted source at minimum) and its gate overlap, which
is what the extracted pixel will carry.

| Parameter | Value | Reason |
|---|---|---|
| qfull | 4.1 fC | full scale, unchanged |
| qwell, gspill, vspill | 1.1 qfull, 10 uS, 2 mV | full well and spill, unchanged |
| cwell | 40 fF | sets the well's potential against its charge, unchanged |
| vpinned | 0.7 V | above pd's level between lines (0.44 to 0.57 V at tt) and below it during the transfer (above 1.1 V), so the charge waits in the well and pd stays still while the previous line is sampled |
| ttransfer | 0.5 ns | diffusion time across the diode's 3.7 um side, L^2 / (pi^2 D) with D = 30 cm2/s |

The earlier model held the charge on a nonlinear capacitor on pd itself, with 0.1 fF left when
empty and a clamp at 1.5 V, and the transfer gate's source had no junction (as = ps = 0). The tx
edges moved that node by most of their height and its state between lines depended on the line
before (see the note on the photodiode's empty-node states).

## What the transfer gate's source does

With the well behind the barrier, pd behaves as a floating n+ node that the transfer gate empties
into floating diffusion. Four things were seen in scratch transients of the column at tt, each a
copy of the column bench with six or seven lines at gain 4 on a scratch configuration that holds the
project's cells (dark lines for the first three points, one line at 1.25 qfull for the last),
with the model at vpinned 0.2 V and ttransfer 2 ns:

- The tx edges move pd by about the same amount both ways, +0.62 V on the rise and -0.66 V on
  the fall, so pd rests at 0.53 to 0.60 V between dark lines and never goes below ground. The
  kit's model is quasi-static and partitions the channel charge the same way at both edges
  (xpart = 0), so the net spill-back per line is small (about 0.05 V on pd).
- The transfer ends in the transfer gate's subthreshold tail. pd still rises by about 25 mV
  through the last 30 ns of the pulse, so its level at tx fall depends on how long it has been in
  the tail. A dark line after a lit one carries about C_pd times nVt ln 2 (an estimate, about
  1.1 mV at the column), and dark lines from a low start read 6.1, 3.0, 1.9 and 1.3 mV at the output on lines
  1 to 4.
- Started at 1.0 V (the `.ic` of the lag, CDS and power-up benches), pd is lifted by the rising
  tx edge to 1.66 V, above the channel, and no dark line ever transfers (-0.78 mV at the output
  on every line). The first lit line brings it down into the tail state, which it keeps.
- A lit line keeps its photocurrent flowing through the transfer gate at the end of the pulse,
  so pd ends lower: 1.147 V after a line at 1.25 qfull against 1.238 V after a dark one, at tt.
  That 90 mV on about 0.6 fF is 0.05 fC, 1.3 % of qfull, and the next line takes it to floating
  diffusion.

The model's barrier carries no current with an empty well, so the dark runs hold for every value
of vpinned and ttransfer. The settle bench at ss, 1.7 V, -20 C gave 127.39 ns with a final-value
drift of 0.033 mV over counts 85 to 98 with that model, and 127.67 ns with 0.044 mV with the
built one (`signoff sim signoff/dartcol.toml settle --corner ss_cold`, drift read from the run's
settle.txt).

## Results

The lag row still misses at every corner, and the repeatability row of our own misses by more
than a factor of 20. Both come from the two effects above, which belong to the pixel's n+ source
and would be in the drawn pixel too, not to the well. The attempts on the model are listed in the
note on lag after an overexposed line. The figures of every bench, with their commands, are in
the table below.

| Bench, command | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| lag g1 / g4, `signoff sim signoff/dartcol.toml lag --corner C` | 1.80 / 1.92 % | 2.04 / 2.09 % | 1.71 / 1.80 % | 1.62 / 1.69 % |
| repeatability, `signoff sim signoff/dartcol.toml repeat --corner C` | 13.35 mV | 15.25 mV | 13.12 mV | 11.41 mV |
| of which dark / low / high | 3.44 / 12.82 / 13.35 | 3.52 / 13.43 / 15.25 | 3.64 / 11.81 / 13.12 | 4.12 / 11.25 / 11.41 |
| cds_g1 levels, INL, swing, `signoff sim signoff/dartcol.toml cds_g1 --corner C` | 16, 0.051 %, 322.9 mV | 16, 0.033 %, 322.9 mV | 16, 0.021 %, 323.8 mV | 16, 0.047 %, 322.4 mV |
| cds_g4 levels, INL, swing, `signoff sim signoff/dartcol.toml cds_g4 --corner C`, tx two counts (clean-clone CI run of 7150b8b) | 16, 0.061 %, 204.2 mV | 16, 0.051 %, 203.9 mV | 16, 0.054 %, 204.7 mV | 16, 0.152 %, 204.3 mV |
| settle and final-value drift, `signoff sim signoff/dartcol.toml settle --corner C` | 111.92 ns, 0.067 mV | 136.31 ns, 0.073 mV | 127.67 ns, 0.044 mV | not run |

The repeatability bench (`benches/repeat.sp`) runs nine lines at gain 4 and compares equal light
after dark and after bright lines, at 0.25 and 0.75 of full scale and in the dark. A lit line
after a bright one reads 11 to 15 mV higher at the output than the same light after a dark one,
because the bright line's photocurrent left the transfer gate's source low. qfull still gives
326 mV of column swing at tt (slope of the 16 levels of cds_g1), so the CDS benches and the lag
bench's light levels are unchanged. The power-up bench at tt read 1.789 mV
(`signoff sim signoff/dartcol.toml powerup_low --corner tt`); its `.ic` of 1.0 V on pd puts the
transfer gate's source above the channel, so no dark line before the first lit one transfers
anything. Settling is 1 to 2.5 ns slower than in the fe401bc CI run (110.83, 133.85 and 127.04 ns),
which was not looked into further.

## What would remove it

The lag and the repeatability error are charge left on the transfer gate's source, C_pd times the
difference of its end levels. They fall with C_pd, and with a transfer gate whose end-of-pulse
current is large against the photocurrent, which a subthreshold tail can't give. About 0.1 % of
full scale needs C_pd near 0.05 fF, which a drawn n+ source can't reach. A true pinned diode,
whose own depleted n region is the transfer gate's source, holds no such charge, and that is
what the plan's pixel needs for these two rows.
