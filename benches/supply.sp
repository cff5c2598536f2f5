* Dartcol supply step between tx and shs on a dark line at gain 4
.include $ROOT/benches/lib/column_bench.spice
vrow row_source 0 pulse(0 {vdd} 1.903u 0.5n 0.5n 9n 1u)
vgain gain_source 0 {vdd}
vlight light 0 0

.control
* Line 3 gets a 50 mV step on vdd with a 5 ns edge at count 50, after tx has closed, and the
* step is taken back at count 75, after shs has opened. Line 2 is the same dark line without it.
let step = 0.05
let line_start = 4.9125u
let rise = line_start + 500n
let back = line_start + 750n
let rise_end = rise + 5n
let back_end = back + 5n
alter @vdisturb[pwl] = [ 0 0 $&rise 0 $&rise_end $&step $&back $&step $&back_end 0 ]

save v(col) v(outp) v(outn) v(shr) v(shs) v(vdd) v(xcolumn.tx_line)
tran 0.1n 5.75u 0 1n
meas tran supply_vdd find v(vdd) at=1u
let half = supply_vdd / 2

let samples = vector(4)
let columns = vector(4)
let line = 2
while line < 4
  let edge = line + 1
  let supply_tshr = -1
  let supply_tshs = -1
  let supply_ttx = -1
  meas tran supply_tshr when v(shr)=$&half fall=$&edge td=100n
  meas tran supply_tshs when v(shs)=$&half fall=$&edge td=100n
  meas tran supply_ttx when v(xcolumn.tx_line)=$&half fall=$&edge td=100n
  if supply_tshr < 0 or supply_tshs < 0 or supply_ttx < 0
    echo "supply_error line $&line has no shr, shs or tx edge"
  end
  let supply_thold = supply_tshs + 20n
  meas tran supply_reset find v(col) at=$&supply_tshr
  meas tran supply_signal find v(col) at=$&supply_tshs
  meas tran supply_outp find v(outp) at=$&supply_thold
  meas tran supply_outn find v(outn) at=$&supply_thold
  let samples[line] = supply_outp - supply_outn
  let columns[line] = supply_reset - supply_signal
  let line = line + 1
end

* the step must be there, between tx closing and shs opening of line 3
meas tran supply_before find v(vdd) at=$&supply_ttx
meas tran supply_during find v(vdd) at=$&supply_tshs
let supply_seen = supply_during - supply_before
if supply_ttx > rise or supply_tshs < rise_end or abs(supply_seen - step) > 0.1 * step
  echo "supply_error the step is not between tx and shs"
end

* shifts of line 3 against line 2, and the column's share of the step
let sample_shift_mv = 1000 * abs(samples[3] - samples[2])
let col_shift_mv = 1000 * abs(columns[3] - columns[2])
let col_supply = col_shift_mv / (1000 * step)
let referred_shift_mv = sample_shift_mv / 4
print sample_shift_mv col_shift_mv referred_shift_mv col_supply
.endc
.end
