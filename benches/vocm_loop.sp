Dartcol vocm_loop: vocm buffer loop gain at the loop amplifier's output, and vocm recovery

* The loop runs from the loop amplifier's output vr through the battery, the gn and gp lines and
* the replica follower back to the amplifier's input. It is opened between vr and the battery's
* centre vrb with Tian's probes, a series voltage source and a shunt current source. Two copies
* run side by side, one driven by each probe, so one AC run gives both halves with the loading
* of both sides kept. The main follower is outside the loop but shares gn and gp, so vocm carries
* its column load: the eight Cf plates through the cfr switches in reset (case 0), nothing in
* the amplify phase (case 1).

.param pplates=1

.subckt vocmrig vdd vr vrb
xbias vdd 0 vbp vbpc vbn vbnc vbcm vbcol vtap pb nb vdd bias
xvocmbuf vdd 0 vtap pb nb vocm vr vrb vocmbuf

* eight Cf units held at vocm through the cfr switches' on-resistance
rplates vocm plates {2k + 1t * (1 - pplates)}
xplates plates 0 sky130_fd_pr__cap_mim_m3_1 w=28.6 l=28.6
.ends

vsup vdd 0 {vdd}

* copy v: series voltage probe
xrv vdd xv yv vocmrig
vprv yv xv dc 0 ac 1

* copy i: shunt current probe
xri vdd xi yi vocmrig
vpri yi xi dc 0
iini 0 xi dc 0 ac 1

* Recovery: a plate precharged to 0.4 V (xlow) or 1.2 V (xhigh) lands on vocm through 1 kOhm
* at 150 ns, as the eight Cf plates do when cfr closes.
.subckt landing vdd level=0.8
xbias vdd 0 vbp vbpc vbn vbnc vbcm vbcol vtap pb nb vdd bias
xvocmbuf vdd 0 vtap pb nb vocm vr vr vocmbuf
xplate plate 0 sky130_fd_pr__cap_mim_m3_1 w=28.6 l=28.6
vpre pre 0 {level}
vpreon preon 0 pwl(0 1 100n 1 100.5n 0)
vland land 0 pwl(0 0 150n 0 150.5n 1)
spre pre plate preon 0 benchswitch
sland vocm plate land 0 benchswitch
.ends

.model benchswitch sw vt=0.5 vh=0.1 ron=1k roff=1t
xlow vdd landing level=0.4
xhigh vdd landing level=1.2

.control
set num_threads=1

* loop gain, both vocm loads
let pms = vector(2)
let k = 0
while k < 2
  let p = 1 - k
  alterparam pplates = $&p
  reset
  op
  let vocm_v = v(xrv.vocm)
  echo case $&k vocm $&vocm_v V
  ac dec 40 100 10g
  let tv = -v(xv)/v(yv)
  let iy = -i(vpri)
  let ti = (1 - iy)/iy
  let t = (tv*ti - 1)/(tv + ti + 2)
  let tdb = db(t)
  let tph = cph(t)*180/pi
  let dc_gain_db = tdb[0]
  meas ac fu when tdb=0
  meas ac phu find tph when tdb=0
  let pms[k] = 180 + phu
  let fu_mhz = fu/1e6
  let pm = pms[k]
  echo case $&k loop gain $&dc_gain_db dB at 100 Hz, crossover $&fu_mhz MHz, margin $&pm deg
  let k = k + 1
end
let x = pms[0]
echo pm_reset_deg = $&x
let x = pms[1]
echo pm_amplify_deg = $&x
let pm = minimum(pms)
echo pm_deg = $&pm

* recovery after a plate lands
alterparam pplates = 1
reset
tran 0.1n 550n 0 0.2n
let landed = 150.5n
meas tran final_low find v(xlow.vocm) at=540n
meas tran final_high find v(xhigh.vocm) at=540n
let err_low = abs(v(xlow.vocm) - final_low)
let err_high = abs(v(xhigh.vocm) - final_high)
meas tran kick_low max err_low from=$&landed to=540n
meas tran kick_high max err_high from=$&landed to=540n
meas tran out_low when err_low=1m fall=last
meas tran out_high when err_high=1m fall=last
let recover_low_ns = (out_low - landed)*1e9
let recover_high_ns = (out_high - landed)*1e9
let kick_low_mv = kick_low*1e3
let kick_high_mv = kick_high*1e3
echo recovery from 0.4 V: kick $&kick_low_mv mV, within 1 mV after $&recover_low_ns ns
echo recovery from 1.2 V: kick $&kick_high_mv mV, within 1 mV after $&recover_high_ns ns
let recover_ns = recover_low_ns
if recover_high_ns > recover_low_ns
  let recover_ns = recover_high_ns
end
echo recover_ns = $&recover_ns
.endc
.end
