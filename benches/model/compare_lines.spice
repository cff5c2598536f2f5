* The whole column at 8 light levels, for the model comparison. The deck sets gain4_on and
* light_scale.
.include $ROOT/benches/lib/column_bench.spice
vrow row_source 0 pulse(0 {vdd} 1.903u 0.5n 0.5n 9n 1u)
vgain gain_source 0 {gain4_on * vdd}

* Line 0 is dark after the idle time, lines 1 to 8 are the levels, each set as the line
* before closes tx. 0.6 of full light gives about 200 mV of column swing at every corner, the
* gain-4 full scale; the gain-1 deck scales the light by 1.5 to reach its 300 mV.
vlight light 0 pwl
+ 0 0
+ 2.371u 0 2.372u {0.342857 * light_scale}
+ 3.371u {0.342857 * light_scale} 3.372u {0.085714 * light_scale}
+ 4.371u {0.085714 * light_scale} 4.372u {0.6 * light_scale}
+ 5.371u {0.6 * light_scale} 5.372u 0
+ 6.371u 0 6.372u {0.428571 * light_scale}
+ 7.371u {0.428571 * light_scale} 7.372u {0.171429 * light_scale}
+ 8.371u {0.171429 * light_scale} 8.372u {0.514286 * light_scale}
+ 9.371u {0.514286 * light_scale} 9.372u {0.257143 * light_scale}
.ic v(pd)=1.0

.control
save v(col) v(xcolumn.xamp.otap) v(xcolumn.xamp.otan) v(outp) v(outn) v(shr) v(cfr) v(shs) v(gsel)
tran 0.2n 10.6u 0 1n
linearize v(col) v(xcolumn.xamp.otap) v(xcolumn.xamp.otan) v(outp) v(outn) v(shr) v(cfr) v(shs) v(gsel)
wrdata compare.dat v(col) v(xcolumn.xamp.otap) v(xcolumn.xamp.otan) v(outp) v(outn) v(shr) v(cfr) v(shs) v(gsel)
.endc
