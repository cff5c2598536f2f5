* Dartcol first line after an idle, from the state that the idle left
.include $ROOT/spice/colamp.spice
.include $ROOT/spice/dartcol.spice
.include $ROOT/benches/lib/sequencer.spice
.include $ROOT/benches/lib/ppd.spice
.include $ROOT/benches/lib/colwire.spice

* The reset line, the row line and floating diffusion as the idle left them (rst_idle, rs_idle
* and fd_idle), written by the bench beside this deck
.include idle_state.spice

* as in the column bench: junction leakage, not gmin, on floating diffusion
.options gmin=1e-15

.param row_at=1.903u period=10n
vsupply vdd 0 {vdd}

* controls through 50 Ohm, gain 1
vrstn rstn_source 0 pwl(0 0 50n 0 50.5n {vdd})
rrstn rstn_source rstn 50
vrow row_source 0 pulse(0 {vdd} {row_at} 0.5n 0.5n 9n 1)
rrow row_source row 50
vgain gain_source 0 0
rgain gain_source gain4 50
xsequencer rstn row gain4 rs_sequencer rst_sequencer tx shr cfr gsel shs cm1 cm2 vdd 0 seqdrv

* The co-simulation starts its outputs at 0 and drives the idle phases a few nanoseconds in,
* which would drop rs and rst for long enough to refresh both drivers. An OR with a bench
* signal that is high for the first 20 ns holds them from the operating point on.
vhold hold 0 pwl(0 {vdd} 20n {vdd} 20.5n 0)
ahold_in [rs_sequencer rst_sequencer hold] [drs_sequencer drst_sequencer dhold] hold_in
.model hold_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p
ahold_rs [drs_sequencer dhold] drs hold_or
ahold_rst [drst_sequencer dhold] drst hold_or
.model hold_or d_or rise_delay=1p fall_delay=1p
ahold_out [drs drst] [rs_held rst_held] hold_out
.model hold_out dac_bridge out_low=0 out_high={vdd} t_rise=0.3n t_fall=0.3n
rrs rs_held rs 1.5k
rrst rst_held rst 1.5k

xcolumn vdd 0 pd vref rs rst tx shr cfr gsel shs cm1 cm2 outp outn col rstn dartcol
xwire col 0 colwire
xphotodiode pd 0 light ppd

* Full-scale light from about one line time before tx falls, at count 45 of the line
vlight light 0 pwl(0 0 {row_at + 46 * period - 1u} 0 {row_at + 46 * period - 1u + 1n} 1)

* reference from the bench through 1 kOhm, ADC sampling capacitors of 0.5 pF
vref vref_source 0 0.75
rref vref_source vref 1k
xadcp outp 0 sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
xadcn outn 0 sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8

* Idle: rs, rst, shr and cfr high, both drivers' outputs and boot nodes and floating diffusion
* where the idle left them. The transfer gate's source starts at its resting level at tt, the
* same in every run, because its drift over a long idle belongs to the photodiode model.
.ic v(rs)={vdd} v(rst)={vdd} v(shr)={vdd} v(cfr)={vdd}
+ v(xcolumn.rst_line)={rst_idle} v(xcolumn.xrstdrv.boot)={rst_idle}
+ v(xcolumn.rs_line)={rs_idle} v(xcolumn.xrsdrv.boot)={rs_idle} v(xcolumn.fd)={fd_idle}
.ic v(pd)=0.4925

.control
save v(col) v(outp) v(outn) v(shs) v(tx) v(xcolumn.fd) v(vdd)
* At a 1 ns maximum step two runs from all but equal states read 0.14 mV apart.
tran 0.1n 2.6u 0 0.2n
meas tran idle_vdd find v(vdd) at=1u
let half = idle_vdd / 2

* the first line: floating diffusion 2 ns before tx rises, and the sample where shs opens
let line_shs = -1
let tx_rise = -1
meas tran line_shs when v(shs)=$&half fall=1 td=1.9u
meas tran tx_rise when v(tx)=$&half rise=1 td=1.9u
if line_shs < 0 or tx_rise < 0
  echo "idle_error the first line has no tx or shs edge"
end
let hold = line_shs + 20n
let before_tx = tx_rise - 2n
meas tran line_outp find v(outp) at=$&hold
meas tran line_outn find v(outn) at=$&hold
meas tran fd_reset find v(xcolumn.fd) at=$&before_tx
meas tran col_signal find v(col) at=$&line_shs
let sample_mv = 1000 * (line_outp - line_outn)
print sample_mv
.endc
.end
