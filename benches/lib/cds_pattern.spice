* CDS pattern on the whole column: a dark line after the idle time, three full-scale lines, the
* second of which sets the light scale, then 16 light levels in a fixed shuffled order, with a
* dark line straight after full scale. The photodiode starts empty.
* The deck sets gain4_on, the servo's target (full-scale sample at its gain) and its start.
.include $ROOT/benches/lib/column_bench.spice
.include $ROOT/benches/lib/lightservo.spice
vrow row_source 0 pulse(0 {vdd} 1.903u 0.5n 0.5n 9n 1u)
vgain gain_source 0 {gain4_on*vdd}

* Light scale, taken from line 2 and given as line 3's tx closes, so line 4 on collects all its
* charge at the new scale. Line 1 follows a dark line and carries its lag: at ss, 1.7 V, 85 C it
* read 11 % below line 2 at the same light, and a scale taken from it put the top levels above
* full scale. The deck's starting scale keeps lines 1 to 3 inside the output range.
vtake take 0 pwl(0 0 4.81u 0 4.811u 1 4.85u 1 4.851u 0)
vgive give 0 pwl(0 0 5.3715u 0 5.372u 1 5.3735u 1 5.374u 0)
vinit init 0 pwl(0 1 20n 1 21n 0)
xservo outp outn scale take give 0 init lightservo target={full_scale_sample} start={scale_start}

* The servo's held values start where its init switches put them, so the operating point
* has no node hung on switches that are off.
.ic v(scale)={scale_start} v(xservo.s_hold)={scale_start} v(xservo.y_hold)=0

* Relative light of each line, changed as the previous line's tx closes, because the model's
* photocurrent flows all line long and what arrives while tx is open goes to that line.
vrelative relative 0 pwl
+ 0 0.000000
+ 2.371u 0.000000 2.372u 1.000000
+ 3.371u 1.000000 3.372u 1.000000
+ 4.371u 1.000000 4.372u 1.000000
+ 5.371u 1.000000 5.372u 0.600000
+ 6.371u 0.600000 6.372u 0.133333
+ 7.371u 0.133333 7.372u 0.933333
+ 8.371u 0.933333 8.372u 0.333333
+ 9.371u 0.333333 9.372u 0.733333
+ 10.371u 0.733333 10.372u 0.466667
+ 11.371u 0.466667 11.372u 1.000000
+ 12.371u 1.000000 12.372u 0.000000
+ 13.371u 0.000000 13.372u 0.200000
+ 14.371u 0.200000 14.372u 0.800000
+ 15.371u 0.800000 15.372u 0.066667
+ 16.371u 0.066667 16.372u 0.533333
+ 17.371u 0.533333 17.372u 0.866667
+ 18.371u 0.866667 18.372u 0.400000
+ 19.371u 0.400000 19.372u 0.666667
+ 20.371u 0.666667 20.372u 0.266667
blight light 0 v = v(scale) * v(relative)
.ic v(pd)=1.0

.control
save v(col) v(outp) v(outn) v(shr) v(shs) v(light) v(vdd)
tran 0.1n 21.66u 0 1n

* Each line's levels are taken where shr and shs open. A failed measure keeps its old
* value, so every one starts from -1 and a negative time is reported as an error row.
meas tran cds_vdd find v(vdd) at=1u
let half = cds_vdd / 2
let line = 4
while line < 20
  let edge = line + 1
  let cds_tshr = -1
  let cds_tshs = -1
  meas tran cds_tshr when v(shr)=$&half fall=$&edge td=100n
  meas tran cds_tshs when v(shs)=$&half fall=$&edge td=100n
  if cds_tshr < 0 or cds_tshs < 0
    echo "cds_error line $&line has no shr or shs edge"
  end
  let cds_thold = cds_tshs + 20n
  meas tran cds_reset find v(col) at=$&cds_tshr
  meas tran cds_signal find v(col) at=$&cds_tshs
  meas tran cds_outp find v(outp) at=$&cds_thold
  meas tran cds_outn find v(outn) at=$&cds_thold
  meas tran cds_light find v(light) at=$&cds_tshr
  let dvcol = cds_reset - cds_signal
  let sample = cds_outp - cds_outn
  echo "cds_level $&line $&cds_light $&dvcol $&sample"
  let line = line + 1
end
.endc
