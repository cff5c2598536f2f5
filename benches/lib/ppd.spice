* Pinned photodiode bench model
*
* The well holds photo electrons on cwell below the pinning voltage. Above it
* the well is empty and only cempty is left, so the node floats up to the
* transfer-gate channel.
*
* v(light) = 1 V is full scale, a charge of qfull per line. The photocurrent
* flows during the whole line, so step v(light) right after tx falls and
* every line reads the charge of its own level. What arrives while tx is open
* passes straight to FD within the same line.
*
* The well is full at qwell, 1.1 times full scale. Charge beyond it spills
* into a drain, as a real pinned diode blooms over its barrier, so an
* overexposed line moves FD by no more than about 1.1 times the full-scale
* swing. cempty is 0.1 fF because an empty pinned diode is depleted and holds
* next to no charge.
*
* qfull = 4.1 fC suits the pixel with its FD capacitor: in the settling bench
* 0.61 of it gives 200 mV of delta-vcol at tt and at ss, 1.7 V, -20 C, so full
* scale is about 330 mV of column swing.
*
* Caveat: a dark line after twice full-scale light still reads 1.6 % (gain 1)
* and 1.7 % (gain 4) of full scale high at tt in the lag bench, and nearly as
* much after a line at full scale. The empty node idles either above the knee,
* where the tx edges lift it to the clamp and it never conducts, or in the
* knee after a lit line, where every dark transfer takes some of its charge.
* Floating diffusion stays above the channel in both.

.subckt ppd pd vss light
+ qfull=4.1f tline=1u cwell=40f cempty=0.1f vpinned=0.2 vsmooth=0.01
+ vclamp=1.5 gclamp=1m qwell={1.1 * qfull} gspill=10u vspill=2m

* well capacitance, cwell below the pinning voltage and cempty above it
cwell pd vss q = 'cempty * v(pd, vss)
+ - (cwell - cempty) * vsmooth * ln(1 + exp((vpinned - v(pd, vss)) / vsmooth))'

* The transfer gate's channel charge has little but cempty to land on when it
* turns on. Cap the empty node so that the charge split at the edges stays
* bounded, as the real pinned well does.
bclamp pd vss i = gclamp * vsmooth * ln(1 + exp((v(pd, vss) - vclamp) / vsmooth))

* photo electrons
bphoto pd vss i = qfull / tline * max(v(light, vss), 0)

* full well: the spill turns on within a few mV of the level that holds qwell
bspill vss pd i = gspill * vspill
+ * ln(1 + exp((vpinned - qwell / cwell - v(pd, vss)) / vspill))

.ends ppd
