* Dartcol settling of an 800 mV step at gain 4
.include $ROOT/benches/lib/column_bench.spice
.include $ROOT/benches/lib/lightservo.spice
vrow row_source 0 pulse(0 {vdd} 1.903u 0.5n 0.5n 9n 1u)
vgain gain_source 0 {vdd}

* Every line has the same light, which is set twice so the step at the OTA comes to 800 mV,
* first by the ratio of target to sample and then by the secant through both samples.
* It is taken from lines 2 and 4 and given as lines 3 and 5 close tx, so lines 4 and 6 collect
* all their charge at the new scale. Line 6 is measured. Line 0 starts from the bench's initial
* state and line 1 still carries its lag, so neither is taken.
bsensep sense_p 0 v = v(xcolumn.xamp.otap)
bsensen sense_n 0 v = v(xcolumn.xamp.otan)
vtake take 0 pulse(0 1 4.81u 1n 1n 38n 2u 2)
vgive give 0 pulse(0 1 5.3715u 0.5n 0.5n 1.5n 2u 2)
vshift shift 0 pulse(0 1 5.3915u 0.5n 0.5n 1.5n 2u 2)
vinit init 0 pwl(0 1 20n 1 21n 0)
xservo sense_p sense_n light take give shift init lightservo target=0.8 start=0.6

.control
save v(outp) v(outn) v(xcolumn.xamp.otap) v(xcolumn.xamp.otan) v(rs) v(shs) v(xcolumn.tx_line) v(xcolumn.fd) v(vdd) v(light)
+ v(col)
tran 0.1n 8.95u 0 0.2n
meas tran settle_vdd find v(vdd) at=1u
let half = settle_vdd / 2

let settle_tshsr = -1
let settle_ttx = -1
let settle_tshs = -1
let settle_ttxfall = -1
* Line 6 is found by its shs edges, since rs also drops in the sequencer's idle refresh. Its
* count 1 is 19 counts before shs rises.
meas tran settle_tshsr when v(shs)=$&half rise=7 td=100n
meas tran settle_ttx when v(xcolumn.tx_line)=$&half rise=7 td=100n
meas tran settle_ttxfall when v(xcolumn.tx_line)=$&half fall=7 td=100n
meas tran settle_tshs when v(shs)=$&half fall=7 td=100n
let settle_trs = settle_tshsr - 190n
let settle_t85 = settle_trs + 840n
let settle_t98 = settle_trs + 970n

* tx falling kick on FD
let kick_before = settle_ttxfall - 1n
let kick_after = settle_ttxfall + 5n
meas tran fd_before find v(xcolumn.fd) at=$&kick_before
meas tran fd_after find v(xcolumn.fd) at=$&kick_after
let fd_kick_mv = 1000 * (fd_after - fd_before)
meas tran settle_light find v(light) at=$&settle_ttx
print fd_kick_mv

if settle_tshsr < 0 or settle_ttx < 0 or settle_tshs < 0 or settle_ttxfall < 0
  echo "settle_error missing edge"
else
  echo "settle_marks $&settle_ttx $&settle_tshs $&settle_t85 $&settle_t98 $&settle_ttxfall"
end
let vota = v(xcolumn.xamp.otap) - v(xcolumn.xamp.otan)
let vadc = v(outp) - v(outn)
let column = v(col)
let diffusion = v(xcolumn.fd)
wrdata settle.txt vadc vota column diffusion
.endc
.end
