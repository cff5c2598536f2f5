* Four column wires at the pixel pitch, each with its array load, coupled to its neighbours

* One wire as in colwire (four sections of 160 Ohm, the unselected rows' row-select devices
* lumped per section), with its section nodes brought out for the coupling.
.subckt slicewire col n1 n2 n3 n4 vss
+ cground=0.225p rwire=160 vrows=1.2 rsw=1.5 rsl=0.15

brows rows vss v = vrows

rw1 col n1 {rwire}
rw2 n1 n2 {rwire}
rw3 n2 n3 {rwire}
rw4 n3 n4 {rwire}

cw1 n1 vss {cground}
cw2 n2 vss {cground}
cw3 n3 vss {cground}
cw4 n4 vss {cground}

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
.ends slicewire

* Neighbour coupling of 0.5 um met2 wires at the 4.9 um pitch (4.4 um apart), from the
* sidewall rule of the kit's Magic tech file, C = 50 aF/um / (4.4 um + 0.3 um) = 10.64 aF/um
* in its nominal extract style. A Magic extraction of three such wires gives the same, and the
* high and low capacitance styles give 8.85 and 8.28 aF/um, so the nominal value is the
* largest. Over 2.5 mm that is 26.6 fF to each neighbour, 6.65 fF per section.
*
* colwire's 0.225 pF per section counts the neighbours as ground, so here each wire keeps
* that total and moves the share of its neighbours onto them. The outer two wires see their
* missing neighbour as a grounded wire. A dark neighbour would move alike in the all-dark
* line and in the test lines, so its share cancels from the crosstalk figure, and a grounded
* one is the same load without a fifth column.
.subckt slicewires col0 col1 col2 col3 vss
+ cwire=0.225p ccouple=6.65f

xwire0 col0 a1 a2 a3 a4 vss slicewire cground={cwire - 2 * ccouple}
xwire1 col1 b1 b2 b3 b4 vss slicewire cground={cwire - 2 * ccouple}
xwire2 col2 c1 c2 c3 c4 vss slicewire cground={cwire - 2 * ccouple}
xwire3 col3 d1 d2 d3 d4 vss slicewire cground={cwire - 2 * ccouple}

* grounded outer neighbours
ce01 a1 vss {ccouple}
ce02 a2 vss {ccouple}
ce03 a3 vss {ccouple}
ce04 a4 vss {ccouple}
ce31 d1 vss {ccouple}
ce32 d2 vss {ccouple}
ce33 d3 vss {ccouple}
ce34 d4 vss {ccouple}

* column 0 to 1
cab1 a1 b1 {ccouple}
cab2 a2 b2 {ccouple}
cab3 a3 b3 {ccouple}
cab4 a4 b4 {ccouple}

* column 1 to 2
cbc1 b1 c1 {ccouple}
cbc2 b2 c2 {ccouple}
cbc3 b3 c3 {ccouple}
cbc4 b4 c4 {ccouple}

* column 2 to 3
ccd1 c1 d1 {ccouple}
ccd2 c2 d2 {ccouple}
ccd3 c3 d3 {ccouple}
ccd4 c4 d4 {ccouple}
.ends slicewires
