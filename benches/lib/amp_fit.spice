* Column amplifier alone, for the model's fit: bias, vocm buffer, column load and amplifier with
* the sequencer, the column wire and the ADC capacitors. A source through 2.2 kOhm (about the
* follower's 1/gm) stands in for the pixel and steps the column by delta just after tx rises.
* Lines 0 to 2 run at gain 4 (delta 0, 100 and 200 mV), lines 3 to 5 at gain 1 (0, 150 and
* 300 mV), so each gain gives its gain, bend and offset, and the mid-scale lines its time
* constant.
.include $ROOT/spice/colamp.spice
.include $ROOT/benches/lib/sequencer.spice
.include $ROOT/benches/lib/colwire.spice

.options gmin=1e-15

vsupply vdd 0 {vdd}

* reset and controls through 50 Ohm with 0.5 ns edges, as in the column bench
vrstn rstn_source 0 pwl(0 0 50n 0 50.5n {vdd})
rrstn rstn_source rstn 50
vrow row_source 0 pulse(0 {vdd} 1.903u 0.5n 0.5n 9n 1u)
rrow row_source row 50
vgain gain_source 0 pwl(0 {vdd} 4.5u {vdd} 4.5005u 0)
rgain gain_source gain4 50
xsequencer rstn row gain4 rs rst tx shr cfr gsel shs cm1 cm2 vdd 0 seqdrv
crs rs 0 20f
crst rst 0 20f
ctx tx 0 20f

xbias vdd 0 vbp vbpc vbn vbnc vbcm vbcol vtap pb nb vdd bias
xvocmbuf vdd 0 vtap pb nb vocm vocm_loop vocm_loop vocmbuf
xload col vbcol 0 colload
xamp vdd 0 col vref outp outn vocm vbcm vbp vbpc vbn vbnc shr cfr gsel shs cm1 cm2 colamp
xwire col 0 colwire

* Line k counts from 1.9125 + k us: tx rises at count 43, the next reset starts at count 104.
* The source steps 8 ns after tx rises and returns 50 ns into the next line, with 2 ns edges.
vpixel pixel_source 0 pwl
+ 0 0.9
+ 2.3505u 0.9 2.3525u 0.9
+ 2.9625u 0.9 3.3505u 0.9 3.3525u 0.8
+ 3.9625u 0.8 3.9645u 0.9 4.3505u 0.9 4.3525u 0.7
+ 4.9625u 0.7 4.9645u 0.9 5.3505u 0.9 5.3525u 0.9
+ 5.9625u 0.9 6.3505u 0.9 6.3525u 0.75
+ 6.9625u 0.75 6.9645u 0.9 7.3505u 0.9 7.3525u 0.6
+ 7.9625u 0.6 7.9645u 0.9
rpixel pixel_source col 2.2k

vref vref_source 0 0.75
rref vref_source vref 1k

xadcp outp 0 sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
xadcn outn 0 sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8

.ic v(rs)={vdd} v(shr)={vdd} v(cfr)={vdd} v(col)=0.9
