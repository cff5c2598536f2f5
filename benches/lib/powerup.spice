* First accepted line after an unpowered start. The supply ramps from 0 V over the deck's ramp,
* so the drivers' boot capacitors, floating diffusion and the bias all start empty, and the CMFB
* capacitors start far off (the deck sets vcmfb_start). rst_n is released 5 us after the ramp
* ends, the time that the specification's start-up row gives the bias. The row start comes
* every microsecond from 0.6 us after rst_n rises, so the first one is ignored and the second
* is the first that the sequencer accepts. The light is 0.3 of the photodiode model's full
* scale from 1 us before the first line's transfer, so every line collects the same charge. The
* first line's common mode and sample are judged against the third line's, both where shs opens.
.include $ROOT/spice/colamp.spice
.include $ROOT/spice/dartcol.spice
.include $ROOT/benches/lib/sequencer.spice
.include $ROOT/benches/lib/ppd.spice
.include $ROOT/benches/lib/colwire.spice

* as in the column bench: junction leakage, not gmin, on floating diffusion
.options gmin=1e-15

* The first line's tx falls 2062.4 ns after rst_n rises (count 45 of the line accepted at
* 1603 ns, through the sequencer's output resistor); the light starts 1 us before that, so the
* first line collects for one line time like the later ones.
.param release={ramp + 5u} light_on={release + 1.0624u}
.csparam tstop={release + 4.35u}

vsupply vdd 0 pwl(0 0 {ramp} {vdd})

vrstn rstn_source 0 pwl(0 0 {release} 0 {release + 0.5n} {vdd})
rrstn rstn_source rstn 50
vrow row_source 0 pulse(0 {vdd} {release + 603n} 0.5n 0.5n 9n 1u)
rrow row_source row 50
vgain gain_source 0 {vdd}
rgain gain_source gain4 50
xsequencer rstn row gain4 rs rst tx shr cfr gsel shs cm1 cm2 vdd 0 seqdrv

xcolumn vdd 0 pd vref rs rst tx shr cfr gsel shs cm1 cm2 outp outn col rstn dartcol
xwire col 0 colwire
xphotodiode pd 0 light ppd
vlight light 0 pwl(0 0 {light_on} 0 {light_on + 1n} 0.3)

* reference from the bench through 1 kOhm, ramped with the supply
vref vref_source 0 pwl(0 0 {ramp} 0.75)
rref vref_source vref 1k

* ADC sampling capacitors, 0.5 pF each
xadcp outp 0 sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
xadcn outn 0 sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8

.ic v(xcolumn.xamp.vcmfb)={vcmfb_start}

* The well starts empty and the transfer gate's source at the level it rests at between lines
* under this light at tt (0.4925 V before the third line's transfer, with tx high for two
* counts). The first transfer takes the difference to floating diffusion, about 0.05 % of full
* scale a millivolt, so the start moves the first sample at the other corners.
.ic v(pd)=0.4925

.control
save v(xcolumn.xamp.otap) v(xcolumn.xamp.otan) v(xcolumn.vocm) v(outp) v(outn) v(shs) v(rs)
+ v(rstn) v(vdd) v(tx) v(pd) v(xcolumn.fd)
* The sequencer's d_cosim link needs a maximum step of 1 ns once it runs.
tran 0.1n $&tstop 0 1n
let powerup_end = tstop - 100n
meas tran powerup_vdd find v(vdd) at=$&powerup_end
let half = powerup_vdd / 2
let powerup_cm = (v(xcolumn.xamp.otap) + v(xcolumn.xamp.otan)) / 2 - v(xcolumn.vocm)

* the first line that runs and the third, counted from the release of rst_n
meas tran released when v(rstn)=$&half rise=1
let powerup_first = -1
let powerup_third = -1
meas tran powerup_first when v(shs)=$&half fall=1 td=$&released
meas tran powerup_third when v(shs)=$&half fall=3 td=$&released
if powerup_first < 0 or powerup_third < 0
  echo "powerup: fewer than three lines ran"
else
  meas tran powerup_cm_first find powerup_cm at=$&powerup_first
  meas tran powerup_cm_third find powerup_cm at=$&powerup_third
  let hold_first = powerup_first + 20n
  let hold_third = powerup_third + 20n
  let sample = v(outp) - v(outn)
  meas tran sample_first find sample at=$&hold_first
  meas tran sample_third find sample at=$&hold_third
* the first line's count 1, 19 counts before its shs rises (rs also drops in the idle refresh)
  meas tran first_line_us when v(shs)=$&half rise=1 td=$&released
  let first_line_us = (first_line_us - 190n - released) * 1e6
  let cm_error_mv = 1000 * abs(powerup_cm_first - powerup_cm_third)
  let cm_offset_mv = 1000 * powerup_cm_third
  let sample_third_mv = 1000 * sample_third
* gain-4 full scale is 4 times 200 mV at the column
  let sample_error_pct = 100 * abs(sample_first - sample_third) / 0.8
* Floating diffusion's swing in each line: from 2 ns before tx rises to where shs opens. The
* first line's sample against the third line's scaled to the first line's swing takes the
* photodiode model's own difference out (its transfer gate's source starts at the tt level),
* and leaves what the bias, drivers, load and amplifier add to the first line.
  meas tran tx_first when v(tx)=$&half rise=1 td=$&released
  meas tran tx_third when v(tx)=$&half rise=3 td=$&released
  let before_first = tx_first - 2n
  let before_third = tx_third - 2n
  meas tran pd_first find v(pd) at=$&before_first
  meas tran pd_third find v(pd) at=$&before_third
  meas tran fd_reset_first find v(xcolumn.fd) at=$&before_first
  meas tran fd_reset_third find v(xcolumn.fd) at=$&before_third
  meas tran fd_signal_first find v(xcolumn.fd) at=$&powerup_first
  meas tran fd_signal_third find v(xcolumn.fd) at=$&powerup_third
  let fd_swing_first_mv = 1000 * (fd_reset_first - fd_signal_first)
  let fd_swing_third_mv = 1000 * (fd_reset_third - fd_signal_third)
  let pixel_error_pct = 100 * (fd_swing_first_mv / fd_swing_third_mv - 1)
  let readout_error_pct = 100 * abs(sample_first - sample_third * fd_swing_first_mv / fd_swing_third_mv) / 0.8
  print first_line_us cm_error_mv cm_offset_mv sample_third_mv sample_error_pct
  print fd_swing_first_mv fd_swing_third_mv pixel_error_pct readout_error_pct
end
.endc
