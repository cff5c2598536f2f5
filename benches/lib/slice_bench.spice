* The four-column slice with its bench: sequencer, clock, photodiodes, coupled column wires,
* reference and ADC capacitors. The deck adds the row start (vrow), gain (vgain) and each
* column's light (light0 to light3).
.include $ROOT/spice/colamp.spice
.include $ROOT/spice/dartcol.spice
.include $ROOT/spice/slice4.spice
.include $ROOT/benches/lib/sequencer.spice
.include $ROOT/benches/lib/ppd.spice
.include $ROOT/benches/lib/slice_wires.spice

* floating diffusion leakage, as in the column bench
.options gmin=1e-15

* Sparse 1.3 takes four times as long as KLU on four columns.
.options klu

vsupply vdd 0 {vdd}

* reset and controls through 50 Ohm with 0.5 ns edges
vrstn rstn_source 0 pwl(0 0 50n 0 50.5n {vdd})
rrstn rstn_source rstn 50
rrow row_source row 50
rgain gain_source gain4 50
xsequencer rstn row gain4 rs rst tx shr cfr gsel shs cm1 cm2 vdd 0 seqdrv

* idle state before the sequencer's reset, as in the column bench, for every column, with the
* photodiodes empty
.ic v(rs)={vdd} v(shr)={vdd} v(cfr)={vdd} v(pd0)=1.0 v(pd1)=1.0 v(pd2)=1.0 v(pd3)=1.0
+ v(xslice.xcolumn0.fd)={vdd} v(xslice.xcolumn0.rs_line)={1.2 * vdd}
+ v(xslice.xcolumn0.xrsdrv.boot)={1.2 * vdd}
+ v(xslice.xcolumn1.fd)={vdd} v(xslice.xcolumn1.rs_line)={1.2 * vdd}
+ v(xslice.xcolumn1.xrsdrv.boot)={1.2 * vdd}
+ v(xslice.xcolumn2.fd)={vdd} v(xslice.xcolumn2.rs_line)={1.2 * vdd}
+ v(xslice.xcolumn2.xrsdrv.boot)={1.2 * vdd}
+ v(xslice.xcolumn3.fd)={vdd} v(xslice.xcolumn3.rs_line)={1.2 * vdd}
+ v(xslice.xcolumn3.xrsdrv.boot)={1.2 * vdd}

xslice vdd 0 pd0 pd1 pd2 pd3 vref rs rst tx shr cfr gsel shs cm1 cm2
+ outp0 outn0 outp1 outn1 outp2 outn2 outp3 outn3 col0 col1 col2 col3 rstn slice4
xwires col0 col1 col2 col3 0 slicewires
xphotodiode0 pd0 0 light0 ppd
xphotodiode1 pd1 0 light1 ppd
xphotodiode2 pd2 0 light2 ppd
xphotodiode3 pd3 0 light3 ppd

* one reference line for the slice, from the bench through 1 kOhm
vref vref_source 0 0.75
rref vref_source vref 1k

* ADC sampling capacitors, 0.5 pF each
xadcp0 outp0 0 sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
xadcn0 outn0 0 sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
xadcp1 outp1 0 sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
xadcn1 outn1 0 sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
xadcp2 outp2 0 sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
xadcn2 outn2 0 sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
xadcp3 outp3 0 sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
xadcn3 outn3 0 sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
