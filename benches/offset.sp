* Dartcol offset after CDS, one dark line at each gain
.include $ROOT/benches/lib/column_bench.spice
vrow row_source 0 pulse(0 {vdd} 1.903u 0.5n 0.5n 9n 1u)
vgain gain_source 0 pwl(0 0 3.5u 0 3.502u {vdd})
vlight light 0 0

.control
save v(col) v(outp) v(outn) v(shr) v(shs) v(vdd)
* The dark lines need no fine time step, and the 30 samples are the largest share of a CI
* run: a 1 ns maximum step takes 40 % off the run and moved the offsets by 0.04 mV at tt.
tran 0.1n 4.7u 0 1n
meas tran offset_vdd find v(vdd) at=1u
let half = offset_vdd / 2

* Line 1 is dark at gain 1 and line 2 dark at gain 4. Line 0 takes the photodiode model's
* starting charge.
let line = 1
while line < 3
  let gain = 1
  if line = 2
    let gain = 4
  end
  let edge = line + 1
  let offset_tshr = -1
  let offset_tshs = -1
  meas tran offset_tshr when v(shr)=$&half fall=$&edge td=100n
  meas tran offset_tshs when v(shs)=$&half fall=$&edge td=100n
  if offset_tshr < 0 or offset_tshs < 0
    echo "offset_error line $&line has no shr or shs edge"
  end
  let offset_thold = offset_tshs + 20n
  meas tran offset_reset find v(col) at=$&offset_tshr
  meas tran offset_signal find v(col) at=$&offset_tshs
  meas tran offset_outp find v(outp) at=$&offset_thold
  meas tran offset_outn find v(outn) at=$&offset_thold
  let dvcol = offset_reset - offset_signal
  let sample = offset_outp - offset_outn
  echo "dark_line $&gain $&dvcol $&sample"
  let line = line + 1
end
.endc
.end
