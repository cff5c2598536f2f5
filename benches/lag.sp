* Dartcol lag: a dark line after an overexposed line, at gains 1 and 4
.include $ROOT/benches/lib/column_bench.spice
vrow row_source 0 pulse(0 {vdd} 1.903u 0.5n 0.5n 9n 1u)

* Lines 0 to 5 at gain 1, lines 6 to 10 at gain 4. Line 3 gets twice full scale at gain 1
* (2 qfull) and line 8 twice full scale at gain 4 (1.25 qfull, since the gain-4 full scale is
* 200 of about 320 mV); every other line is dark. Lines 2 and 7 are the dark lines after dark,
* lines 4 and 9 the first dark lines after the bright ones.
vgain gain_source 0 pwl(0 0 7.5u 0 7.502u {vdd})
vlight light 0 pwl(0 0 4.371u 0 4.372u 2 5.371u 2 5.372u 0
+ 9.371u 0 9.372u 1.25 10.371u 1.25 10.372u 0)
.ic v(pd)=1.0

.control
save v(col) v(outp) v(outn) v(shr) v(shs) v(vdd) v(pd)
tran 0.1n 12.66u 0 0.2n
meas tran lag_vdd find v(vdd) at=1u
let half = lag_vdd / 2

* sample and delta-vcol of each line, where shr and shs open
let samples = vector(11)
let columns = vector(11)
let line = 1
while line < 11
  let edge = line + 1
  let lag_tshr = -1
  let lag_tshs = -1
  meas tran lag_tshr when v(shr)=$&half fall=$&edge td=100n
  meas tran lag_tshs when v(shs)=$&half fall=$&edge td=100n
  if lag_tshr < 0 or lag_tshs < 0
    echo "lag_error line $&line has no shr or shs edge"
  end
  let lag_thold = lag_tshs + 20n
  meas tran lag_reset find v(col) at=$&lag_tshr
  meas tran lag_signal find v(col) at=$&lag_tshs
  meas tran lag_outp find v(outp) at=$&lag_thold
  meas tran lag_outn find v(outn) at=$&lag_thold
  let sample = lag_outp - lag_outn
  let dvcol = lag_reset - lag_signal
  let samples[line] = sample
  let columns[line] = dvcol
  echo "lag_line $&line $&dvcol $&sample"
  let line = line + 1
end

* error of the first and second dark lines after the bright one, in % of the full-scale
* sample (300 mV at gain 1, 4 x 200 mV at gain 4)
let lag_g1_pct = 100 * abs(samples[4] - samples[2]) / 0.3
let lag_g1_second_pct = 100 * abs(samples[5] - samples[2]) / 0.3
let lag_g4_pct = 100 * abs(samples[9] - samples[7]) / 0.8
let lag_g4_second_pct = 100 * abs(samples[10] - samples[7]) / 0.8
let lag_pct = (lag_g1_pct + lag_g4_pct + abs(lag_g1_pct - lag_g4_pct)) / 2
print lag_g1_pct lag_g1_second_pct lag_g4_pct lag_g4_second_pct lag_pct
.endc
.end
