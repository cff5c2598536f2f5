* Dartcol slice crosstalk between neighbouring columns at gain 4
.include $ROOT/benches/lib/slice_bench.spice
vrow row_source 0 pulse(0 {vdd} 1.903u 0.5n 0.5n 9n 1u)
vgain gain_source 0 {vdd}

* Line 0 settles the slice after the idle time and line 1 is the all-dark reference. Line 2
* lights column 1 between dark columns, line 3 lights columns 1 and 3 around a dark column 2.
* Every dark column read in a test line was dark in the line before, so no lag enters its
* sample.
*
* The bench reads every line from the same photodiode. Light switched on as the previous
* line's tx closes, as in the pattern benches, starts to pull the empty photodiode node down
* before that line's sample, and through the transfer gate it moved the sample by about 26 uV
* (tt) and 73 uV (ss_hot) referred to the column. Light is switched on 20 ns after the
* previous line's sample instead, and 0.81 of the photodiode's full scale over the shorter
* time gives about 200 mV at the column, the full scale at gain 4.
.param full=0.81
vlight0 light0 0 0
vlight1 light1 0 pwl(0 0 3.5825u 0 3.5835u {full})
vlight2 light2 0 0
vlight3 light3 0 pwl(0 0 4.5825u 0 4.5835u {full})

.control
save v(shs) v(shr) v(rs) v(vdd) i(vsupply)
+ v(outp0) v(outn0) v(outp1) v(outn1) v(outp2) v(outn2) v(outp3) v(outn3)
+ v(col0) v(col1) v(col2) v(col3)

* A first step of 1 ps: KLU stops with a timestep too small in the first nanoseconds when the
* run starts at the usual 0.1 ns.
tran 1p 5.59u 0 0.2n

meas tran xt_vdd find v(vdd) at=1u
let half = xt_vdd / 2

* sample and column step of every column in lines 1 to 3, taken where shs and shr open
let samples = vector(12)
let steps = vector(12)
let line = 1
while line < 4
  let edge = line + 1
  let xt_tshs = -1
  let xt_tshr = -1
  meas tran xt_tshs when v(shs)=$&half fall=$&edge td=100n
  meas tran xt_tshr when v(shr)=$&half fall=$&edge td=100n
  if xt_tshs < 0 or xt_tshr < 0
    echo "crosstalk_error line $&line has no shr or shs edge"
  end
  let xt_thold = xt_tshs + 20n
  let column = 0
  while column < 4
    let index = 4 * (line - 1) + column
    meas tran xt_outp find v(outp$&column) at=$&xt_thold
    meas tran xt_outn find v(outn$&column) at=$&xt_thold
    meas tran xt_reset find v(col$&column) at=$&xt_tshr
    meas tran xt_signal find v(col$&column) at=$&xt_tshs
    let samples[index] = xt_outp - xt_outn
    let steps[index] = xt_reset - xt_signal
    let column = column + 1
  end
  let line = line + 1
end

* change of each dark column's sample from the dark line, over the gain of 4, in uV
let lit1_col0_uv = 1e6 * (samples[4] - samples[0]) / 4
let lit1_col2_uv = 1e6 * (samples[6] - samples[2]) / 4
let lit1_col3_uv = 1e6 * (samples[7] - samples[3]) / 4
let lit13_col0_uv = 1e6 * (samples[8] - samples[0]) / 4
let lit13_col2_uv = 1e6 * (samples[10] - samples[2]) / 4
print lit1_col0_uv lit1_col2_uv lit1_col3_uv lit13_col0_uv lit13_col2_uv
let victims = vector(5)
let victims[0] = lit1_col0_uv
let victims[1] = lit1_col2_uv
let victims[2] = lit1_col3_uv
let victims[3] = lit13_col0_uv
let victims[4] = lit13_col2_uv
let xtalk_uv = vecmax(abs(victims))
print xtalk_uv

* the lit columns' steps and samples
let lit1_step_mv = 1000 * steps[5]
let lit1_sample_mv = 1000 * samples[5]
let lit13_step_mv = 1000 * steps[11]
let lit13_sample_mv = 1000 * samples[11]
print lit1_step_mv lit1_sample_mv lit13_step_mv lit13_sample_mv

* slice power per column over the dark line
let xt_from = -1
let xt_to = -1
* line 1, from its count 1 to the next line's, each 36 counts after the line before opens shs
meas tran xt_from when v(shs)=$&half fall=1 td=100n
meas tran xt_to when v(shs)=$&half fall=2 td=100n
if xt_from < 0 or xt_to < 0
  echo "crosstalk_error no dark line for the power"
else
  let xt_from = xt_from + 360n
  let xt_to = xt_to + 360n
  meas tran xt_current avg i(vsupply) from=$&xt_from to=$&xt_to
  let p_column_uw = -1e6 * xt_current * xt_vdd / 4
  print p_column_uw
end
.endc
.end
