# Crosstalk through the shared column-load gate

The first slice fed the four column loads' gates straight from the bias cell's vbcol line. When
a column steps by full scale at tx, its load's drain falls by about 190 mV and kicks vbcol
through the drain overlap. On one shared node that kick lowered every load's current within the
line, and every dark column rose by about 1.15 mV at its sample. The crosstalk bench at tt gave
-1157 uV (referred to the column) on each dark column with one lit neighbour and -2370 uV with
two, against 200 uV. The far column, which shares no wire with the lit one, moved as much, so the
column wires were not the cause.

Each column load's gate now has a filter of its own on the shared line (1 MOhm of res_high_po and
a 24 x 24 um MIM capacitor, `loadfilter` in the slice). The kick stays on its own column, whose
gate node has the same capacitance as in a single column, and reaches the others only through
two filters. The same bench then read -11.0 uV (one lit neighbour) and -16.4 uV (two) at tt, and
-11.0 uV and -18.5 uV at ss_hot.

The first run's column step was 190 mV rather than 200 mV, which does not change the conclusion.

Runs: the first on a scratch copy of the crosstalk deck with lines 0 to 4 (`signoff sim` of that
copy at tt), the second `signoff sim signoff/dartcol.toml crosstalk --corner tt` and the same at
ss_hot on a copy, both before the light was moved behind the previous line's sample (see the
deck). The far column's figure in those two runs carried that bench artifact.

With the light moved, `signoff sim signoff/dartcol.toml crosstalk --corner ss_hot` gives
xtalk_uv = 17.93 uV: -11.43 uV on each neighbour and -11.63 uV on the far column with one lit
column, -17.93 and -17.68 uV with two.
