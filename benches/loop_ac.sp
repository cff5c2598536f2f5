Dartcol loop_ac: differential loop gain at the OTA outputs
.include $ROOT/spice/colamp.spice

* The loop is opened with Tian's probes, a series voltage source and a shunt
* current source at the same point. Two identical copies of the amplifier run
* side by side, one driven by each probe, so one AC run gives both halves of
* the loop gain with the loading of both sides kept.

.param pshr=0 pgsel=0 pshs=1

.subckt rig vdd xp xn yp yn
xbias vdd 0 vbp vbpc vbn vbnc vbcm vbcol vtap pb nb vdd bias
xvocmbuf vdd 0 vtap pb nb vocm vocm_loop vocm_loop vocmbuf

* phases held at rail levels, CMFB refresh on cm2 in reset
vshr shr 0 {pshr*vdd}
vcfr cfr 0 {pshr*vdd}
vgsel gsel 0 {pgsel*vdd}
vshs shs 0 {pshs*vdd}
vcm1 cm1 0 0
vcm2 cm2 0 {pshr*vdd}

* column and reference near the column reset level, each through 1 kOhm
vcol colsrc 0 0.73
rcol colsrc col 1k
vref refsrc 0 0.73
rref refsrc vref 1k

xamp vdd 0 col vref outp outn vocm vbcm vbp vbpc vbn vbnc shr cfr gsel shs cm1 cm2
+ xp xn inp inn vcmfb yp yn inp inn vcmfb colamp_core

* ADC sampling capacitors
cadcp outp 0 0.5p
cadcn outn 0 0.5p

* DC holds at the reset-phase levels
lhp yp vocm 1G
lhn yn vocm 1G
lhap outp vocm 1G
lhan outn vocm 1G
lhsa inn yp 1G
lhsb inp yn 1G
lhcm vcmfb vbcm 1G
.ends

vsup vdd 0 {vdd}

* copy v: series voltage probe, driven differentially
xrv vdd xpv xnv ypv ynv rig
vprpv ypv xpv dc 0 ac 0.5
vprnv ynv xnv dc 0 ac 0.5 180

* copy i: shunt current probe, driven differentially
xri vdd xpi xni ypi yni rig
vprpi ypi xpi dc 0
vprni yni xni dc 0
iinpi 0 xpi dc 0 ac 0.5
iinni 0 xni dc 0 ac 0.5 180

.control
set num_threads=1

* cases 0 to 3: reset (unity feedback) at gain 1 and gain 4; cases 4 to 7:
* amplify at gain 1 and gain 4; each with shs closed, then open
compose c_shr  values 1 1 1 1 0 0 0 0
compose c_gsel values 1 1 0 0 1 1 0 0
compose c_shs  values 1 0 1 0 1 0 1 0
let pms = vector(8)
let worst = 0
let k = 0
while k < 8
  let p = c_shr[k]
  alterparam pshr = $&p
  let p = c_gsel[k]
  alterparam pgsel = $&p
  let p = c_shs[k]
  alterparam pshs = $&p
  reset

  op
  let ip = abs(l.xrv.lhp#branch) + abs(l.xrv.lhap#branch) + abs(l.xrv.lhsa#branch)
  let in = abs(l.xrv.lhn#branch) + abs(l.xrv.lhan#branch) + abs(l.xrv.lhsb#branch)
  let icm = abs(l.xrv.lhcm#branch)
  let ip_ua = ip*1e6
  let in_ua = in*1e6
  let icm_ua = icm*1e6
  echo case $&k hold currents (uA) outp $&ip_ua outn $&in_ua vcmfb $&icm_ua
  if ip > worst
    let worst = ip
  end
  if in > worst
    let worst = in
  end
  if icm > worst
    let worst = icm
  end

  ac dec 40 1k 10g
  let tv = -(v(xpv) - v(xnv))/(v(ypv) - v(ynv))
  let iy = i(vprni) - i(vprpi)
  let ti = (1 - iy)/iy
  let t = (tv*ti - 1)/(tv + ti + 2)
  let tdb = db(t)
  let tph = cph(t)*180/pi
  meas ac fu when tdb=0
  meas ac phu find tph when tdb=0
  let pms[k] = 180 + phu
  let fu_mhz = fu/1e6
  let pm = pms[k]
  echo case $&k crossover $&fu_mhz MHz, margin $&pm deg
  let k = k + 1
end

let worst_ua = worst*1e6
echo hold_worst_ua = $&worst_ua
if worst < 0.8e-6
  let pm_reset_g1 = minimum(pms[0,1])
  let pm_reset_g4 = minimum(pms[2,3])
  let pm_reset = minimum(pms[0,3])
  let pm_g1 = minimum(pms[4,5])
  let pm_g4 = minimum(pms[6,7])
  let x = pms[0]
  echo pm_reset_g1_deg = $&x
  let x = pms[1]
  echo pm_reset_g1_shs_open_deg = $&x
  let x = pms[2]
  echo pm_reset_g4_deg = $&x
  let x = pms[3]
  echo pm_reset_g4_shs_open_deg = $&x
  let x = pms[4]
  echo pm_g1_shs_closed_deg = $&x
  let x = pms[5]
  echo pm_g1_shs_open_deg = $&x
  let x = pms[6]
  echo pm_g4_shs_closed_deg = $&x
  let x = pms[7]
  echo pm_g4_shs_open_deg = $&x
  echo pm_reset_deg = $&pm_reset
  echo pm_g1_deg = $&pm_g1
  echo pm_g4_deg = $&pm_g4
else
  echo a DC hold carries more than 0.8 uA, so no margin is reported
end
.endc
.end
