* Dartcol drivers and pixel through a long idle
.include $ROOT/benches/lib/ppd.spice
.include $ROOT/benches/lib/colwire.spice

* How long the sequencer holds rs and rst high while idle (rs_hold, rst_hold) and the run's
* length, written by the bench beside this deck
.include hold_times.spice

* Gear, because trapezoidal steps of a millisecond rang on floating diffusion and left it
* hundreds of millivolts above VDD
.options gmin=1e-15 method=gear

vsupply vdd 0 {vdd}
vrstn rstn 0 {vdd}

* idle phases through the sequencer's output resistance: rs rises at 20 ns, rst at 60 ns, and
* both hold
vrs rs_source 0 pwl(0 0 20n 0 20.3n {vdd})
rrs rs_source rs 1.5k
vrst rst_source 0 pwl(0 0 60n 0 60.3n {vdd})
rrst rst_source rst 1.5k
vtx tx_source 0 0
rtx tx_source tx 1.5k

* the column below its amplifier, dark
xbias vdd 0 vbp vbpc vbn vbnc vbcm vbcol vtap pb nb rstn bias
xrsdrv vdd 0 rs rs_line rsdrv
xtxdrv vdd 0 tx tx_line tx_lineb phasedrv
xrstdrv vdd 0 rst rst_line rstdrv
xpixel vdd 0 pd tx_line rst_line rs_line col fd pixel4t
xload col vbcol 0 colload
xwire col 0 colwire
xphotodiode pd 0 light ppd
vlight light 0 0

.control
save v(rst_line) v(rs_line) v(fd)
tran 1n $&run 0 1m

* the state 100 ns after each line rises, as a line leaves it, and at the end of each hold
let rs_short_at = 20n + 100n
let rst_short_at = 60n + 100n
let rs_end = 20n + rs_hold
let rst_end = 60n + rst_hold
let rst_late = 60n + 0.9 * rst_hold
meas tran rs_short find v(rs_line) at=$&rs_short_at
meas tran rst_short find v(rst_line) at=$&rst_short_at
meas tran fd_short find v(fd) at=$&rst_short_at
meas tran rs_long find v(rs_line) at=$&rs_end
meas tran rst_long find v(rst_line) at=$&rst_end
meas tran fd_long find v(fd) at=$&rst_end
meas tran rst_before find v(rst_line) at=$&rst_late

* the reset line's drift over the last tenth of its hold, near zero once it sits at its floor
let drift_mv = 1000 * (rst_before - rst_long)
print drift_mv
.endc
.end
