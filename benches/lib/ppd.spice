* Pinned photodiode bench model
*
* The well is a stored charge behind a one-way barrier to pd, the transfer gate's source. The
* model puts no capacitance on pd, so the node is the transfer gate's own source junction and
* overlap as drawn in pixel4t, which the extracted pixel will carry too. Electrons cross the
* barrier only while pd sits above the well's potential, at a rate that falls to zero with the
* charge left, so every transfer empties the well and nothing flows back into it. Whatever the
* falling tx edge leaves on pd stays there and goes to floating diffusion with the next transfer.
*
* v(light) = 1 V is full scale, a charge of qfull per line. The photocurrent flows during the
* whole line, so step v(light) right after tx falls and every line reads the charge of its own
* level. What arrives while tx is open passes straight to FD within the same line.
*
* The well is full at qwell, 1.1 times full scale, and charge beyond it spills into a drain, so
* an overexposed line moves FD by no more than about 1.1 times the full-scale swing.
*
* Caveat: the transfer ends in the transfer gate's subthreshold tail, so the level it leaves
* pd at depends on the photocurrent still flowing when tx closes and on the lines before. With tx
* high for two counts a dark line after a bright one reads 3.4 to 3.6 % of full scale high (lag
* bench, every corner, clean-clone CI run of 7150b8b; 1.7 to 2.1 % with three counts).
*
* qfull = 4.1 fC gives 318 mV of column swing at tt, the slope of delta-vcol against light over
* the 16 levels of `signoff sim signoff/dartcol.toml cds_g1 --corner tt` (clean-clone CI run of
* 7150b8b, tx high for two counts; 326 mV with three). The CDS benches' light servo sets each
* corner's full scale from the sample, so their rows do not rest on this figure.

.subckt ppd pd vss light
+ qfull=4.1f tline=1u cwell=40f vpinned=0.7 vbarrier=0.01 ttransfer=0.5n
+ qwell={1.1 * qfull} gspill=10u vspill=2m cstate=1n rstate=1T

* Stored charge in units of qfull, held on a state capacitor that keeps the well's fraction
* of a femtocoulomb far above ngspice's charge tolerance. The leak only defines the operating
* point and loses 1e-9 of the charge per line. It is a B source rather than a resistor because
* the noise bench counts on a silent photodiode.
cstate charge vss {cstate}
bleak charge vss i = v(charge, vss) / rstate

* photo electrons
bphoto vss charge i = {cstate} / tline * max(v(light, vss), 0)

* Barrier to pd, open while pd is above the well's potential (vpinned less the charge on
* cwell). ttransfer is the diffusion time across the diode's 3.7 um side, L^2 / (pi^2 D) with
* D = 30 cm2/s. vpinned lies between the levels pd rests at between lines and during the
* transfer, so the charge waits in the well until tx opens and pd stays still meanwhile.
bbarrier charge vss i = {cstate} / ttransfer * max(v(charge, vss), 0)
+ * 0.5 * (1 + tanh((v(pd, vss) - vpinned + max(v(charge, vss), 0) * qfull / cwell) / (2 * vbarrier)))
bdeliver pd vss i = qfull / ttransfer * max(v(charge, vss), 0)
+ * 0.5 * (1 + tanh((v(pd, vss) - vpinned + max(v(charge, vss), 0) * qfull / cwell) / (2 * vbarrier)))

* full well: the spill turns on within a few mV of the level that holds qwell
bspill charge vss i = {cstate} / qfull * gspill * vspill
+ * ln(1 + exp((v(charge, vss) * qfull - qwell) / cwell / vspill))

.ends ppd
