Dartcol bias start-up from a dead supply

* supply, flat for the operating point and ramped for each transient
.param v0={vdd} tramp=10u

Vsup vsup 0 pwl(0 {v0} {tramp} {vdd})
Rsup vsup vdd 1
Vss vss 0 0

Xdut vdd vss vbp vbpc vbn vbnc vbcm vbcol vtap pb nb vdd bias
Xvocmbuf vdd vss vtap pb nb vocm vocm_loop vocm_loop vocmbuf

* OTA tail at its node, about 0.78 vdd
Etail tail_bias vss vdd vss 0.78
Vtail tail tail_bias 0
Xtail tail vbp vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=70 nf=14
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'

* OTA sources and cascodes, both sides, drains at the output common mode
Xsrcp srcp vbp vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=40 nf=8
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
Xsrcn srcn vbp vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=40 nf=8
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
Xpcascp out_bias vbpc srcp vdd sky130_fd_pr__pfet_01v8 L=0.5 W=40 nf=8
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
Xpcascn out_bias vbpc srcn vdd sky130_fd_pr__pfet_01v8 L=0.5 W=40 nf=8
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
Eout out_bias vss vdd vss 0.444

* OTA NMOS cascodes, sinks and the sinks that vcmfb drives, both sides
Xncascp out_bias vbnc foldp vss sky130_fd_pr__nfet_01v8 L=1 W=80 nf=16
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
Xncascn out_bias vbnc foldn vss sky130_fd_pr__nfet_01v8 L=1 W=80 nf=16
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
Xsinkp foldp vbn nsink vss sky130_fd_pr__nfet_01v8 L=1 W=76.35 nf=15
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
Xsinkn foldn vbn nsink vss sky130_fd_pr__nfet_01v8 L=1 W=76.35 nf=15
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
Vnsink nsink vss 0
Xcmp foldp vbcm vss vss sky130_fd_pr__nfet_01v8 L=1 W=37.5 nf=15
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
Xcmn foldn vbcm vss vss sky130_fd_pr__nfet_01v8 L=1 W=37.5 nf=15
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'

* column load, drain at the column's working level
Xcol cold vbcol vss colload
Vcol col_bias cold 0
Vcolbias col_bias vss 0.55

* CMFB sampling capacitor on vocm
Cocm vocm vss 0.4p

.nodeset v(xdut.nb)=0.7 v(xdut.pb)=0.63 v(xdut.st)=0 v(vbp)=0.64 v(vbn)=0.7

.control
* operating point at the running state, full supply
op
let i_ref_op = @m.xdut.xm1.msky130_fd_pr__nfet_01v8[id]
let i_tail_op = i(vtail)
let i_ref_op_ua = i_ref_op*1e6
let i_tail_op_ua = i_tail_op*1e6
let i_col_op_ua = i(vcol)*1e6
let i_sink_op = i(vnsink)
let i_col_op = i(vcol)
echo "i_ref_op_ua = $&i_ref_op_ua"
echo "i_tail_op_ua = $&i_tail_op_ua"
echo "i_col_op_ua = $&i_col_op_ua"
let vocm_op_v = v(vocm)
echo "vocm_op_v = $&vocm_op_v"
set iref_op = "$&i_ref_op"
set itail_op = "$&i_tail_op"
set isink_op = "$&i_sink_op"
set icol_op = "$&i_col_op"

* Each ramp starts from zero supply. A sample is settled when the reference
* and tail currents are within 2 % of the operating point and the start-up
* device carries under 1 % of the reference, so every error below is under
* one. The time counts from the end of the ramp to the last unsettled sample,
* and a run that is still unsettled at its end prints no time.
* The OTA sink and the column load sit behind the vbn and vbcol filters. Their
* settling is printed beside t_start_us but is not part of it.
alterparam v0=0
set started = 0
set t_worst = 0
set t_sink_worst = 0
set t_col_worst = 0
set lines_settled = 0

* fast ramp
alterparam tramp=10u
reset
save @m.xdut.xm1.msky130_fd_pr__nfet_01v8[id] @m.xdut.xm7.msky130_fd_pr__nfet_01v8[id] i(vtail) i(vnsink) i(vcol)
tran 10n 200u 0 22n
let e_ref = abs(@m.xdut.xm1.msky130_fd_pr__nfet_01v8[id]/$iref_op - 1)/0.02
let e_tail = abs(i(vtail)/$itail_op - 1)/0.02
let e_start = abs(@m.xdut.xm7.msky130_fd_pr__nfet_01v8[id])/(0.01*$iref_op)
let e_one = (e_ref + e_tail + abs(e_ref - e_tail))/2
let e_all = (e_one + e_start + abs(e_one - e_start))/2
let t_last = vecmax(time*(e_all ge 1))
let t_sink_last = vecmax(time*(abs(i(vnsink)/$isink_op - 1) ge 0.02))
let t_col_last = vecmax(time*(abs(i(vcol)/$icol_op - 1) ge 0.02))
if t_sink_last lt 199u and t_col_last lt 199u
  let t_sink_us = t_sink_last*1e6 - 10
  let t_col_us = t_col_last*1e6 - 10
  if t_sink_us lt 0
    let t_sink_us = 0
  end
  if t_col_us lt 0
    let t_col_us = 0
  end
  set t_sink_worst = "$&t_sink_us"
  set t_col_worst = "$&t_col_us"
  set lines_settled = 1
end
if t_last lt 199u
  let t_fast_us = t_last*1e6 - 10
  if t_fast_us lt 0
    let t_fast_us = 0
  end
  echo "t_start_fast_us = $&t_fast_us"
  set t_worst = "$&t_fast_us"
  set started = 1
end

* slow ramp
alterparam tramp=1m
reset
save @m.xdut.xm1.msky130_fd_pr__nfet_01v8[id] @m.xdut.xm7.msky130_fd_pr__nfet_01v8[id] i(vtail) i(vnsink) i(vcol)
tran 10n 1.05m 0 220n
let e_ref = abs(@m.xdut.xm1.msky130_fd_pr__nfet_01v8[id]/$iref_op - 1)/0.02
let e_tail = abs(i(vtail)/$itail_op - 1)/0.02
let e_start = abs(@m.xdut.xm7.msky130_fd_pr__nfet_01v8[id])/(0.01*$iref_op)
let e_one = (e_ref + e_tail + abs(e_ref - e_tail))/2
let e_all = (e_one + e_start + abs(e_one - e_start))/2
let t_last = vecmax(time*(e_all ge 1))
let t_sink_last = vecmax(time*(abs(i(vnsink)/$isink_op - 1) ge 0.02))
let t_col_last = vecmax(time*(abs(i(vcol)/$icol_op - 1) ge 0.02))
if t_sink_last lt 1.049m and t_col_last lt 1.049m
  let t_sink_us = t_sink_last*1e6 - 1000
  let t_col_us = t_col_last*1e6 - 1000
  if t_sink_us lt 0
    let t_sink_us = 0
  end
  if t_col_us lt 0
    let t_col_us = 0
  end
  if t_sink_us gt $t_sink_worst
    set t_sink_worst = "$&t_sink_us"
  end
  if t_col_us gt $t_col_worst
    set t_col_worst = "$&t_col_us"
  end
  let lines_settled = $lines_settled + 1
  set lines_settled = "$&lines_settled"
end
if t_last lt 1.049m
  let t_slow_us = t_last*1e6 - 1000
  if t_slow_us lt 0
    let t_slow_us = 0
  end
  echo "t_start_slow_us = $&t_slow_us"
  if t_slow_us gt $t_worst
    set t_worst = "$&t_slow_us"
  end
  let started = $started + 1
  set started = "$&started"
end

if $started eq 2
  echo "t_start_us = $t_worst"
end
if $lines_settled eq 2
  echo "t_sink_us = $t_sink_worst"
  echo "t_col_us = $t_col_worst"
end

* state at the end of the slow ramp
let i_ref_ua = @m.xdut.xm1.msky130_fd_pr__nfet_01v8[id][length(time)-1]*1e6
let i_tail_ua = i(vtail)[length(time)-1]*1e6
let i_startup_ua = @m.xdut.xm7.msky130_fd_pr__nfet_01v8[id][length(time)-1]*1e6
echo "i_ref_ua = $&i_ref_ua"
echo "i_tail_ua = $&i_tail_ua"
echo "i_startup_ua = $&i_startup_ua"
.endc

.end
