# A spike on the column at the switch edges

The first comparison of the model with the transistors (`signoff sim signoff/dartcol.toml model
--corner tt`) missed by 2.09 mV, and every level was off by about the same amount. The fit and
the comparison both took the column's reset and signal levels at the instants when shr and shs
cross mid-supply, as the CDS benches do. The saved column shows a spike there. Within a
nanosecond of the shr edge the column sits 0.65 mV above its level just before, then drops 0.8
mV below it as the reset switches' charge arrives through Cin, and settles. The shs edge leaves a
smaller spike of 0.15 to 0.19 mV. The phase drivers' fast edges couple onto the summing nodes and
through Cin onto the column. A level read at the crossing lands partly on the spike, by an amount
that depends on where ngspice put its time points, while the model, replayed on the same column
in Icarus, reads it 2 ns earlier, where the column is steady.

The model bench now reads both levels 5 ns ahead of each edge, in the fit and in the comparison
alike, and the same run then agreed to 0.18 mV. Read that way, the fit on the amplifier alone
predicts the whole column's samples at the eight levels to within 0.25 mV.

The CDS, offset and lag benches still read the column at the crossings, as their definition
says. Their delta-vcol therefore carries part of the spike. That is a likely share of the offset
mean (doc/notes/offset-mean.md) and of the scatter of about 1.5 mV in the gain-4 samples against
4 delta-vcol, which moved by that much between runs that differed only in the maximum time step
(cds_g4 at tt with 0.2, 0.5 and 1 ns). Those benches are not changed in this landing.

Once the clock moved to the sequencer's digital side, the time points fall on the edges in the
same way in every line, and the scatter shrank: the CI run of fe401bc read gain-4 INL of 0.046 to
0.117 % over the corners, against 0.049 to 0.201 % in the run of a08a81e, and the gain-4
residuals at tt lie within 0.6 mV.
