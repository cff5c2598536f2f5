* Dartcol headroom: column levels, load and tail margins and gate oxide at gain 1
.include $ROOT/benches/lib/column_bench.spice
.include $ROOT/benches/lib/lightservo.spice
vrow row_source 0 pulse(0 {vdd} 1.903u 0.5n 0.5n 9n 1u)
vgain gain_source 0 0

* light scale as in the CDS pattern, so full scale is the same column swing
vtake take 0 pwl(0 0 3.81u 0 3.811u 1 3.85u 1 3.851u 0)
vgive give 0 pwl(0 0 4.3715u 0 4.372u 1 4.3735u 1 4.374u 0)
vinit init 0 pwl(0 1 20n 1 21n 0)
xservo outp outn scale take give 0 init lightservo target=0.315 start=1.0

* The servo's held values start where its init switches put them, so the operating point
* has no node hung on switches that are off.
.ic v(scale)=1.0 v(xservo.s_hold)=1.0 v(xservo.y_hold)=0

* The photodiode starts empty, as in the CDS pattern.
.ic v(pd)=1.0

* line 3 dark, line 4 full scale
vrelative relative 0 pwl
+ 0 1 4.371u 1 4.372u 0 5.371u 0 5.372u 1
blight light 0 v = v(scale) * v(relative)

* Replica of the OTA's tail device on copies of its gate and drain. The OTA is drawn,
* and its extracted devices have no names to probe. The copies are clamped to the rails
* because with plain copies the operating point at ss_cold failed gmin and source stepping
* and fell back to a transient solution. The clamps never act on the solved circuit.
btail_gate tail_gate 0 v = min(max(v(xcolumn.vbp), 0), {vdd})
btail_drain tail_drain 0 v = min(max(v(xcolumn.xamp.xcore.xota.tail), 0), {vdd})
xtail tail_drain tail_gate vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=70 nf=14
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0

.control
save v(col) v(shr) v(shs) v(vdd) v(rs) v(pd) v(rst)
save v(xcolumn.fd) v(xcolumn.xpixel.sf) v(xcolumn.tx_line) v(xcolumn.rst_line)
+ v(xcolumn.rs_line)
save v(xcolumn.xrstdrv.inb) v(xcolumn.xrstdrv.kick) v(xcolumn.xrstdrv.boot)
+ v(xcolumn.xrstdrv.mid)
save v(xcolumn.xrsdrv.inb) v(xcolumn.xrsdrv.kick) v(xcolumn.xrsdrv.mid)
save @m.xcolumn.xload.xm1.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xtail.msky130_fd_pr__pfet_01v8[vds] @m.xtail.msky130_fd_pr__pfet_01v8[vdsat]
tran 0.1n 6.66u 0 0.2n

meas tran headroom_vdd find v(vdd) at=1u
let half = headroom_vdd / 2
let tshr = -1
let tshs = -1
let tshsr = -1
meas tran tshr when v(shr)=$&half fall=5 td=100n
meas tran tshs when v(shs)=$&half fall=5 td=100n
meas tran tshsr when v(shs)=$&half rise=5 td=100n
if tshr < 0 or tshs < 0 or tshsr < 0
  echo "headroom_error the full-scale line has no shr or shs edge"
end

* the line's count 1, 19 counts before shs rises (rs also drops in the idle refresh)
let trs = tshsr - 190n

* column levels and load margin on the full-scale line
meas tran col_reset_v find v(col) at=$&tshr
meas tran col_signal find v(col) at=$&tshs
meas tran load_vdsat find @m.xcolumn.xload.xm1.msky130_fd_pr__nfet_01v8[vdsat] at=$&tshs
let colload_margin_v = col_signal - load_vdsat

* OTA tail margin over the full-scale line
let tail = abs(@m.xtail.msky130_fd_pr__pfet_01v8[vds])
+ - abs(@m.xtail.msky130_fd_pr__pfet_01v8[vdsat])
meas tran tail_margin_v min tail from=$&trs to=6.66u

* Thin-oxide stress: max(|vgs|, |vgd|), and |vgb| only while the surface
* under the gate is in accumulation (nfet gate below its body, pfet gate above).
* Every thin device of the pixel, the reset driver and the row-select driver is listed. The
* drivers' pass devices, precharge devices and pull-down cascodes are thick oxide (5 V class).
let vdd_n = v(vdd)
let fd = v(xcolumn.fd)
let sf = v(xcolumn.xpixel.sf)
let tx = v(xcolumn.tx_line)
let rg = v(xcolumn.rst_line)
let rsline = v(xcolumn.rs_line)
let col = v(col)
let pd = v(pd)
let in = v(rst)
let inb = v(xcolumn.xrstdrv.inb)
let kick = v(xcolumn.xrstdrv.kick)
let boot = v(xcolumn.xrstdrv.boot)
let mid = v(xcolumn.xrstdrv.mid)
let sel = v(rs)
let selb = v(xcolumn.xrsdrv.inb)
let selkick = v(xcolumn.xrsdrv.kick)
let selmid = v(xcolumn.xrsdrv.mid)
let zero = 0 * vdd_n

* gate, drain, source, body and kind (1 for nfet, -1 for pfet)
let gox = zero
let dev = 0
while dev < 15
  let kind = 1
  let b = zero
  if dev = 0
    let g = tx
    let d = fd
    let s = pd
  end
  if dev = 1
    let g = rg
    let d = vdd_n
    let s = fd
  end
  if dev = 2
    let g = fd
    let d = vdd_n
    let s = sf
  end
  if dev = 3
    let g = rsline
    let d = col
    let s = sf
  end
  if dev = 4
    let g = in
    let d = inb
    let s = zero
  end
  if dev = 5
    let g = inb
    let d = kick
    let s = zero
  end
  if dev = 6
    let g = inb
    let d = mid
    let s = zero
  end
  if dev = 7
    let kind = -1
    let g = in
    let d = inb
    let s = vdd_n
    let b = vdd_n
  end
  if dev = 8
    let kind = -1
    let g = inb
    let d = kick
    let s = vdd_n
    let b = vdd_n
  end
  if dev = 9
    let g = fd
    let d = zero
    let s = zero
  end
  if dev = 10
    let g = sel
    let d = selb
    let s = zero
  end
  if dev = 11
    let g = selb
    let d = selkick
    let s = zero
  end
  if dev = 12
    let g = selb
    let d = selmid
    let s = zero
  end
  if dev = 13
    let kind = -1
    let g = sel
    let d = selb
    let s = vdd_n
    let b = vdd_n
  end
  if dev = 14
    let kind = -1
    let g = selb
    let d = selkick
    let s = vdd_n
    let b = vdd_n
  end
  let vgs = abs(g - s)
  let vgd = abs(g - d)
  let ox = (vgs + vgd + abs(vgs - vgd)) / 2
  let vgb = kind * (b - g)
  let vgb = (vgb + abs(vgb)) / 2
  let ox = (ox + vgb + abs(ox - vgb)) / 2
  let gox = (gox + ox + abs(gox - ox)) / 2
  let dev = dev + 1
end
* From 1 us on, well after the bridges have reached the idle state of the sequencer's reset.
meas tran gox_max_v max gox from=1u to=6.66u

print col_reset_v colload_margin_v tail_margin_v gox_max_v
.endc
.end
