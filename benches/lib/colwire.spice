* Column wire and array load

* 511 unselected rows hang their off row-select devices on the line, lumped in
* four sections of 128 rows (127 in the last) between wire resistance steps.
* Each row has the pixel's own row select (rsw by rsl, one finger) with its own
* drain contact on the column. Their follower sides are held near the level
* that a reset pixel's follower gives them.
* A 2.5 mm met2 column of about 640 Ohm carries the wire capacitance in the
* same four sections.

.subckt colwire col vss
+ cwire=0.225p rwire=160 vrows=1.2 rsw=1.5 rsl=0.15

brows rows vss v = vrows

rw1 col n1 {rwire}
rw2 n1 n2 {rwire}
rw3 n2 n3 {rwire}
rw4 n3 n4 {rwire}

cw1 n1 vss {cwire}
cw2 n2 vss {cwire}
cw3 n3 vss {cwire}
cw4 n4 vss {cwire}

xrs1 rows vss n1 vss sky130_fd_pr__nfet_01v8_lvt L={rsl} W={128 * rsw} nf=128
+ ad={128 * rsw * 0.29} as={128 * rsw * 0.29} pd={256 * (rsw + 0.29)} ps={256 * (rsw + 0.29)}
+ nrd=0 nrs=0 sa=0 sb=0 sd=0
xrs2 rows vss n2 vss sky130_fd_pr__nfet_01v8_lvt L={rsl} W={128 * rsw} nf=128
+ ad={128 * rsw * 0.29} as={128 * rsw * 0.29} pd={256 * (rsw + 0.29)} ps={256 * (rsw + 0.29)}
+ nrd=0 nrs=0 sa=0 sb=0 sd=0
xrs3 rows vss n3 vss sky130_fd_pr__nfet_01v8_lvt L={rsl} W={128 * rsw} nf=128
+ ad={128 * rsw * 0.29} as={128 * rsw * 0.29} pd={256 * (rsw + 0.29)} ps={256 * (rsw + 0.29)}
+ nrd=0 nrs=0 sa=0 sb=0 sd=0
xrs4 rows vss n4 vss sky130_fd_pr__nfet_01v8_lvt L={rsl} W={127 * rsw} nf=127
+ ad={127 * rsw * 0.29} as={127 * rsw * 0.29} pd={254 * (rsw + 0.29)} ps={254 * (rsw + 0.29)}
+ nrd=0 nrs=0 sa=0 sb=0 sd=0

.ends colwire
