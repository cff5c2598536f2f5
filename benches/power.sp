* Dartcol column power over two lines at gain 4
.include $ROOT/benches/lib/column_bench.spice
vrow row_source 0 pulse(0 {vdd} 1.903u 0.5n 0.5n 9n 1u)
vgain gain_source 0 {vdd}
vlight light 0 0.34

.control
* Each block's share is the current of its devices that hang on vdd. The OTA is drawn, and its
* extracted devices have no names to probe, so the OTA and the CMFB (which draws no DC) are what
* is left of the supply current.
set bias_pfet = ( xbias.xm3 xbias.xm4 xbias.xm8 xbias.xm10 xbias.xm10b xbias.xm10c xbias.xm10d xbias.xm12 xbias.xm12b xbias.xm12c xbias.xm12d xbias.xm14 xbias.xm16 xbias.xm21 xbias.xm49 xbias.xm52 xvocmbuf.xm42 xvocmbuf.xm18 )
set bias_nlvt = ( xvocmbuf.xm32 xvocmbuf.xm34 )
set bias_res = ( xbias.xr3 xbias.xr10 )
set driver_cells = ( xamp.xcore.xdshr xamp.xcore.xdcfr xamp.xcore.xdgsa xamp.xcore.xdgsb xamp.xcore.xdshs xamp.xcore.xdcm1 xamp.xcore.xdcm2 xamp.xcore.xdcfd xamp.xcore.xdshd xtxdrv )
set driver_pfet = ( xrstdrv.xm1 xrstdrv.xm3 xrsdrv.xm1 xrsdrv.xm3 )
foreach cell $driver_cells
  set driver_pfet = ( $driver_pfet {$cell}.xm1 {$cell}.xm3 )
end

save i(vsupply) v(vdd) v(shs)
foreach dev $bias_pfet $driver_pfet
  save @m.xcolumn.{$dev}.msky130_fd_pr__pfet_01v8[id]
end
foreach dev $bias_nlvt
  save @m.xcolumn.{$dev}.msky130_fd_pr__nfet_01v8_lvt[id]
end
foreach dev $bias_res
  save @r.xcolumn.{$dev}.rbody[i]
end
save @m.xcolumn.xrstdrv.xm5.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xcolumn.xrsdrv.xm5.msky130_fd_pr__pfet_g5v0d10v5[id]
save @m.xcolumn.xpixel.xm3.msky130_fd_pr__nfet_01v8_lvt[id]
tran 0.1n 5.0u 0 1n

meas tran power_vdd find v(vdd) at=1u
let half = power_vdd / 2
let power_from = -1
let power_to = -1
* From count 1 of line 1 to count 1 of line 3, each 36 counts after the line before opens shs
* (rs also drops in the sequencer's idle refresh, so its edges are not counted)
meas tran power_from when v(shs)=$&half fall=1 td=100n
meas tran power_to when v(shs)=$&half fall=3 td=100n
if power_from < 0 or power_to < 0
  echo "power_error missing line"
else
  let power_from = power_from + 360n
  let power_to = power_to + 360n
  meas tran power_current avg i(vsupply) from=$&power_from to=$&power_to
  let p_uw = -1e6 * power_current * power_vdd
  print p_uw

  * split by block
  let i_bias = 0 * time
  foreach dev $bias_pfet
    let i_bias = i_bias + abs(@m.xcolumn.{$dev}.msky130_fd_pr__pfet_01v8[id])
  end
  foreach dev $bias_nlvt
    let i_bias = i_bias + abs(@m.xcolumn.{$dev}.msky130_fd_pr__nfet_01v8_lvt[id])
  end
  foreach dev $bias_res
    let i_bias = i_bias + abs(@r.xcolumn.{$dev}.rbody[i])
  end
  let i_drivers = abs(@m.xcolumn.xrstdrv.xm5.msky130_fd_pr__pfet_g5v0d10v5[id]) + abs(@m.xcolumn.xrsdrv.xm5.msky130_fd_pr__pfet_g5v0d10v5[id])
  foreach dev $driver_pfet
    let i_drivers = i_drivers + abs(@m.xcolumn.{$dev}.msky130_fd_pr__pfet_01v8[id])
  end
  let i_load = abs(@m.xcolumn.xpixel.xm3.msky130_fd_pr__nfet_01v8_lvt[id])
  meas tran power_bias avg i_bias from=$&power_from to=$&power_to
  meas tran power_drivers avg i_drivers from=$&power_from to=$&power_to
  meas tran power_load avg i_load from=$&power_from to=$&power_to
  let p_bias_uw = 1e6 * power_bias * power_vdd
  let p_load_uw = 1e6 * power_load * power_vdd
  let p_drivers_uw = 1e6 * power_drivers * power_vdd
  let p_ota_cmfb_uw = p_uw - p_bias_uw - p_load_uw - p_drivers_uw
  print p_bias_uw p_load_uw p_drivers_uw p_ota_cmfb_uw
end
.endc
.end
