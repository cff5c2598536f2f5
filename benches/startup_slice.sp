Dartcol slice bias start-up from a dead supply, four columns on its lines
.include $ROOT/spice/slice4.spice

* supply, flat for the operating point and ramped for each transient
.param v0={vdd} tramp=10u

Vsup vsup 0 pwl(0 {v0} {tramp} {vdd})
Rsup vsup vdd 1
Vss vss 0 0

Xdut vdd vss vbp vbpc vbn vbnc vbcm vbcol vocm vdd slicebias

* Each column's bias users are copies of the OTA's own devices and the column load, with
* their drains held at their working levels: the tail at about 0.78 vdd, the output
* branches at the output common mode (0.444 vdd) and the column at 0.55 V.
Etail tail_bias vss vdd vss 0.78
Eout out_bias vss vdd vss 0.444
Vcolbias col_bias vss 0.55

.subckt otacopy vdd vss vbp vbpc vbn vbnc vbcm tail out_bias

* tail
Xtail tail vbp vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=70 nf=14
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'

* PMOS sources and cascodes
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

* NMOS cascodes, sinks and the sinks that vcmfb drives, whose gates sit near vbcm
Xncascp out_bias vbnc foldp vss sky130_fd_pr__nfet_01v8 L=1 W=80 nf=16
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
Xncascn out_bias vbnc foldn vss sky130_fd_pr__nfet_01v8 L=1 W=80 nf=16
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
Xsinkp foldp vbn vss vss sky130_fd_pr__nfet_01v8 L=1 W=76.35 nf=15
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
Xsinkn foldn vbn vss vss sky130_fd_pr__nfet_01v8 L=1 W=76.35 nf=15
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
Xcmp foldp vbcm vss vss sky130_fd_pr__nfet_01v8 L=1 W=37.5 nf=15
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
Xcmn foldn vbcm vss vss sky130_fd_pr__nfet_01v8 L=1 W=37.5 nf=15
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
.ends otacopy

Vtail0 tail0 tail_bias 0
Xota0 vdd vss vbp vbpc vbn vbnc vbcm tail0 out_bias otacopy
Vtail1 tail1 tail_bias 0
Xota1 vdd vss vbp vbpc vbn vbnc vbcm tail1 out_bias otacopy
Vtail2 tail2 tail_bias 0
Xota2 vdd vss vbp vbpc vbn vbnc vbcm tail2 out_bias otacopy
Vtail3 tail3 tail_bias 0
Xota3 vdd vss vbp vbpc vbn vbnc vbcm tail3 out_bias otacopy

* column loads
Vcol0 col_bias cold0 0
Xcol0 cold0 vbcol vss colload
Vcol1 col_bias cold1 0
Xcol1 cold1 vbcol vss colload
Vcol2 col_bias cold2 0
Xcol2 cold2 vbcol vss colload
Vcol3 col_bias cold3 0
Xcol3 cold3 vbcol vss colload

* CMFB sampling capacitors and Cf plates on vocm, 0.4 pF a column
Cocm vocm vss 1.6p

.nodeset v(xdut.xbias.nb)=0.7 v(xdut.xbias.pb)=0.63 v(xdut.xbias.st)=0 v(vbp)=0.64 v(vbn)=0.7

.control
* operating point at the running state, full supply
op
let i_ref_op = @m.xdut.xbias.xm1.msky130_fd_pr__nfet_01v8[id]
let i_tail_op = i(vtail3)
let i_col_op = i(vcol3)
let i_ref_op_ua = i_ref_op * 1e6
let i_tail_op_ua = i_tail_op * 1e6
let i_col_op_ua = i_col_op * 1e6
let vocm_op_v = v(vocm)
echo "i_ref_op_ua = $&i_ref_op_ua"
echo "i_tail_op_ua = $&i_tail_op_ua"
echo "i_col_op_ua = $&i_col_op_ua"
echo "vocm_op_v = $&vocm_op_v"
set iref_op = "$&i_ref_op"
set itail_op = "$&i_tail_op"
set icol_op = "$&i_col_op"

* Each ramp starts from zero supply. A sample is settled when the reference and every
* column's tail current are within 2 % of the operating point and the start-up device
* carries under 1 % of the reference. The time counts from the end of the ramp to the last
* unsettled sample, and a run that is still unsettled at its end prints no time. The column
* loads sit behind the vbcol filter; their settling is printed apart.
alterparam v0=0
set started = 0
set t_worst = 0
set t_col_worst = 0
set lines_settled = 0

set ramp_index = 0
foreach ramp 10u 1m
  alterparam tramp=$ramp
  if $ramp_index eq 0
    set t_ramp_us = 10
    set t_stop = 200u
    set t_max = 22n
  else
    set t_ramp_us = 1000
    set t_stop = 1.05m
    set t_max = 220n
  end
  reset
  save @m.xdut.xbias.xm1.msky130_fd_pr__nfet_01v8[id] @m.xdut.xbias.xm7.msky130_fd_pr__nfet_01v8[id]
  + i(vtail0) i(vtail1) i(vtail2) i(vtail3) i(vcol0) i(vcol3)
  tran 10n $t_stop 0 $t_max

  * error of each current in units of its tolerance, the worst of them taken sample by sample
  let e_ref = abs(@m.xdut.xbias.xm1.msky130_fd_pr__nfet_01v8[id] / $iref_op - 1) / 0.02
  let e_start = abs(@m.xdut.xbias.xm7.msky130_fd_pr__nfet_01v8[id]) / (0.01 * $iref_op)
  let e_all = (e_ref + e_start + abs(e_ref - e_start)) / 2
  foreach column 0 1 2 3
    let e_tail = abs(i(vtail$column) / $itail_op - 1) / 0.02
    let e_all = (e_all + e_tail + abs(e_all - e_tail)) / 2
  end
  let e_col0 = abs(i(vcol0) / $icol_op - 1) / 0.02
  let e_col3 = abs(i(vcol3) / $icol_op - 1) / 0.02
  let e_col = (e_col0 + e_col3 + abs(e_col0 - e_col3)) / 2

  let t_end = time[length(time) - 1]
  let t_last = vecmax(time * (e_all ge 1))
  let t_col_last = vecmax(time * (e_col ge 1))
  if t_col_last lt 0.999 * t_end
    let t_col_us = t_col_last * 1e6 - $t_ramp_us
    if t_col_us lt 0
      let t_col_us = 0
    end
    if t_col_us gt $t_col_worst
      set t_col_worst = "$&t_col_us"
    end
    let lines_settled = $lines_settled + 1
    set lines_settled = "$&lines_settled"
  end
  if t_last lt 0.999 * t_end
    let t_ramp_start_us = t_last * 1e6 - $t_ramp_us
    if t_ramp_start_us lt 0
      let t_ramp_start_us = 0
    end
    echo "ramp $t_ramp_us us: t_start_us $&t_ramp_start_us"
    if t_ramp_start_us gt $t_worst
      set t_worst = "$&t_ramp_start_us"
    end
    let started = $started + 1
    set started = "$&started"
  else
    echo "ramp $t_ramp_us us: not started"
  end
  let next_index = $ramp_index + 1
  set ramp_index = "$&next_index"
end

if $started eq 2
  echo "t_start_us = $t_worst"
end
if $lines_settled eq 2
  echo "t_col_us = $t_col_worst"
end

* state at the end of the slow ramp
let i_ref_ua = @m.xdut.xbias.xm1.msky130_fd_pr__nfet_01v8[id][length(time) - 1] * 1e6
let i_tail_ua = i(vtail3)[length(time) - 1] * 1e6
let i_startup_ua = @m.xdut.xbias.xm7.msky130_fd_pr__nfet_01v8[id][length(time) - 1] * 1e6
echo "i_ref_ua = $&i_ref_ua"
echo "i_tail_ua = $&i_tail_ua"
echo "i_startup_ua = $&i_startup_ua"
.endc

.end
