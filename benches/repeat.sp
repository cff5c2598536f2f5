* Dartcol repeatability: equal light after dark and after bright lines, gain 4
.include $ROOT/benches/lib/column_bench.spice
vrow row_source 0 pulse(0 {vdd} 1.903u 0.5n 0.5n 9n 1u)
vgain gain_source 0 {vdd}

* Light in units of qfull, changed as the previous line's tx closes. The gain-4 full scale is
* about 0.6 qfull, so bright (0.55), high (0.45) and low (0.15) are about 0.9, 0.75 and 0.25 of
* it. Line 0 is bright and brings the pixel out of its starting state. Then:
*   1 dark, 2 low, 3 bright, 4 low, 5 dark, 6 high, 7 bright, 8 high
* so dark follows bright (1) and low (5), low and high each follow dark (2, 6) and bright (4, 8).
vlight light 0 pwl(0 0 1.371u 0 1.372u 0.55
+ 2.371u 0.55 2.372u 0
+ 3.371u 0 3.372u 0.15
+ 4.371u 0.15 4.372u 0.55
+ 5.371u 0.55 5.372u 0.15
+ 6.371u 0.15 6.372u 0
+ 7.371u 0 7.372u 0.45
+ 8.371u 0.45 8.372u 0.55
+ 9.371u 0.55 9.372u 0.45
+ 10.371u 0.45 10.372u 0)
.ic v(pd)=1.0

.control
save v(col) v(outp) v(outn) v(shr) v(shs) v(vdd)
tran 0.1n 10.66u 0 0.2n
meas tran repeat_vdd find v(vdd) at=1u
let half = repeat_vdd / 2

* sample of each line where shs opens
let samples = vector(9)
let line = 1
while line < 9
  let edge = line + 1
  let repeat_tshr = -1
  let repeat_tshs = -1
  meas tran repeat_tshr when v(shr)=$&half fall=$&edge td=100n
  meas tran repeat_tshs when v(shs)=$&half fall=$&edge td=100n
  if repeat_tshr < 0 or repeat_tshs < 0
    echo "repeat_error line $&line has no shr or shs edge"
  end
  let repeat_thold = repeat_tshs + 20n
  meas tran repeat_reset find v(col) at=$&repeat_tshr
  meas tran repeat_signal find v(col) at=$&repeat_tshs
  meas tran repeat_outp find v(outp) at=$&repeat_thold
  meas tran repeat_outn find v(outn) at=$&repeat_thold
  let sample = repeat_outp - repeat_outn
  let dvcol = repeat_reset - repeat_signal
  let samples[line] = sample
  echo "repeat_line $&line $&dvcol $&sample"
  let line = line + 1
end

* differences of equal-light samples at the output, mV
let dark_mv = 1000 * abs(samples[1] - samples[5])
let low_mv = 1000 * abs(samples[2] - samples[4])
let high_mv = 1000 * abs(samples[6] - samples[8])
let larger_mv = (dark_mv + low_mv + abs(dark_mv - low_mv)) / 2
let spread_mv = (larger_mv + high_mv + abs(larger_mv - high_mv)) / 2
print dark_mv low_mv high_mv spread_mv
.endc
.end
