* Dartcol slice: four columns on one bias and one vocm buffer

* Shared bias, vocm buffer and the wire loads of their lines. The bias cell's own estimates
* cover one column; each line here also runs across the other three amplifiers, about 150 um
* of metal1 each (Magic's nominal met1 area and fringe give about 0.09 fF/um), so 15 fF per
* column is added.
.subckt slicebias vdd vss vbp vbpc vbn vbnc vbcm vbcol vocm rst_n
xbias vdd vss vbp vbpc vbn vbnc vbcm vbcol vtap pb nb rst_n bias
xvocmbuf vdd vss vtap pb nb vocm vocm_loop vocm_loop vocmbuf

cwbp vbp vss 45f
cwbpc vbpc vss 45f
cwbn vbn vss 45f
cwbnc vbnc vss 45f
cwbcm vbcm vss 45f
cwbcol vbcol vss 45f
cwocm vocm vss 45f
.ends slicebias

* Each column load's gate has a filter of its own on the shared vbcol line, the leaf cell
* loadfilter (xschem/loadfilter.sch): a full-scale column step kicks its load's gate through the
* drain overlap, and on one shared node that kick moved every other column by about 1.2 mV
* within the line.

.subckt slice4 vdd vss pd0 pd1 pd2 pd3 vref rs rst tx shr cfr gsel shs cm1 cm2
+ outp0 outn0 outp1 outn1 outp2 outn2 outp3 outn3 col0 col1 col2 col3 rst_n

xsharedbias vdd vss vbp vbpc vbn vbnc vbcm vbcol vocm rst_n slicebias

xfilter0 vbcol vbcol0 vss loadfilter
xfilter1 vbcol vbcol1 vss loadfilter
xfilter2 vbcol vbcol2 vss loadfilter
xfilter3 vbcol vbcol3 vss loadfilter

xcolumn0 vdd vss pd0 vref rs rst tx shr cfr gsel shs cm1 cm2 outp0 outn0 col0
+ vbp vbpc vbn vbnc vbcm vbcol0 vocm column
xcolumn1 vdd vss pd1 vref rs rst tx shr cfr gsel shs cm1 cm2 outp1 outn1 col1
+ vbp vbpc vbn vbnc vbcm vbcol1 vocm column
xcolumn2 vdd vss pd2 vref rs rst tx shr cfr gsel shs cm1 cm2 outp2 outn2 col2
+ vbp vbpc vbn vbnc vbcm vbcol2 vocm column
xcolumn3 vdd vss pd3 vref rs rst tx shr cfr gsel shs cm1 cm2 outp3 outn3 col3
+ vbp vbpc vbn vbnc vbcm vbcol3 vocm column

* reference and phase lines across the slice
cwref vref vss 45f
cwrs rs vss 45f
cwrst rst vss 45f
cwtx tx vss 45f
cwshr shr vss 45f
cwcfr cfr vss 45f
cwgsel gsel vss 45f
cwshs shs vss 45f
cwcm1 cm1 vss 45f
cwcm2 cm2 vss 45f
.ends slice4
