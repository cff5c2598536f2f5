Dartcol noise: read noise at gain 4, referred to the column line
.include $ROOT/spice/colamp.spice
.include $ROOT/benches/lib/ppd.spice
.include $ROOT/benches/lib/colwire.spice

* This is an estimate from .noise plus sampled kT/C, because ngspice has no
* periodic noise analysis and its devices are silent in transient. Each phase
* is held as a static circuit with its sampling switch closed, so what .noise
* integrates on the sampling node (that switch's kT/C among it) is the noise
* that freezes there when the switch opens.
*
* Left out: the photodiode's shot noise and dark current (the bench model is
* noiseless), FD reset noise (cancelled by CDS, and FD is held here), noise
* folded by the switched CMFB and the clock drivers, and any noise below the
* CDS corner or from traps.

* KLU breaks .noise
.options sparse

* pshr selects the phase, ratio is the summing-node referral factor
.param pshr=1 ratio=1.25 fd_reset=1.76
vsupply vdd 0 {vdd}

* One column loads the bias lines here. In the slice four columns share them,
* which adds gate load on each line and can only lower its noise.
xbias vdd 0 vbp vbpc vbn vbnc vbcm vbcol vtap pb nb vdd bias
xvocmbuf vdd 0 vtap pb nb vocm vocm_loop vocm_loop vocmbuf

* pixel with its row selected, reset and transfer off
vtx tx_source 0 0
rtx tx_source tx 1.5k
vrst rst_source 0 0
rrst rst_source rst 1.5k
* The row-select driver holds its boosted level on a capacitor, which has no DC
* level of its own, so the selected row line is held here at the level that the
* driver keeps through a line (VDD + 0.43 V at every corner, settle bench).
vrsline rs_line_source 0 {vdd + 0.43}
rrsline rs_line_source rs_line 1.5k
xtxdrv vdd 0 tx tx_line tx_lineb phasedrv
xrstdrv vdd 0 rst rst_line rstdrv
xpixel vdd 0 pd tx_line rst_line rs_line col fd pixel4t
xload col vbcol 0 colload
xwire col 0 colwire
xphotodiode pd 0 light ppd
vlight light 0 0

* amplifier at gain 4, shr and cfr closed in reset, shs closed in both phases
vshr shr 0 {pshr*vdd}
vcfr cfr 0 {pshr*vdd}
vgsel gsel 0 0
vshs shs 0 {vdd}
vcm1 cm1 0 0
vcm2 cm2 0 0
xamp vdd 0 col vref outp outn vocm vbcm vbp vbpc vbn vbnc shr cfr gsel shs cm1 cm2
+ otap otan inp inn vcmfb otap otan inp inn vcmfb colamp_core
* The reference carries the AC source that the gain is taken from. Its DC
* level only reaches capacitor plates, so it sets no operating point.
vreference reference 0 dc 0.95 ac 1
rref reference vref 1k
xadcp outp 0 sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
xadcn outn 0 sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8

* DC holds at the reset-phase levels, open at every frequency integrated here.
* FD sits at the level it keeps 240 ns after a reset at tt (1.758 V at count 40 of
* the settling bench's last line, with the boosted reset driver).
lfd fd fd_hold 1G
vfd fd_hold 0 {fd_reset}
lhp otap vocm 1G
lhn otan vocm 1G
lhsa inn otap 1G
lhsb inp otan 1G
lhcm vcmfb vbcm 1G

* Replicas of one capacitor unit and of the OTA's inn device, biased by copies of the
* OTA's nodes, for the summing-node ratio. The drawn cells' extracted devices have no
* names to probe. The copies are ideal, so the replica's noise reaches no circuit node.
xunit unit_top 0 sky130_fd_pr__cap_mim_m3_1 W=10 L=10
vunit unit_top 0 0
einput_gate input_gate 0 inn 0 1
einput_source input_source 0 xamp.xota.tail 0 1
einput_drain input_drain 0 xamp.xota.foldp 0 1
xinput input_drain input_gate input_source input_source sky130_fd_pr__pfet_01v8_lvt L=0.35 W=160 nf=16
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0

* The charge that shr freezes on each summing node, referred to the column
* through Cin: the column minus ratio = (Cin + Cf + Cp)/Cin times the summing
* node, plus Cf/Cin times the Cf plate. This source only reads its nodes.
bfrozen frozen 0 v = v(col) - v(vref) - ratio * (v(inn) - v(inp))
+ + 0.25 * (v(xamp.pa) - v(xamp.pb))

.control
set num_threads=1

* CDS takes its two samples 250 ns apart and weights the noise by
* 4 sin^2(pi f T). For 1/f noise that is worth a flat weight of 2 above
* 1/(2 pi exp(0.5772) T), so both phases are integrated from there.
setplot const
let f_low = 1 / (2 * pi * exp(0.5772) * 250n)

* noise groups, by device; a device left off these lists still counts in the
* amplifier terms
set column_nfet = ( xpixel.xm1 xpixel.xm5 xload.xm1 )
set column_nlvt = ( xpixel.xm2 xpixel.xm3 xpixel.xm4 xwire.xrs1 xwire.xrs2 xwire.xrs3 xwire.xrs4 )
set column_res = ( xwire.rw1 xwire.rw2 xwire.rw3 xwire.rw4 )
set bias_nfet = ( xbias.xm1 xbias.xm2 xbias.xm6 xbias.xm7 xbias.xm11 xbias.xm13 xbias.xm13b xbias.xm15 xbias.xm17 xbias.xm20 xbias.xm20b xbias.xm20c xbias.xm22 xvocmbuf.xm24 xvocmbuf.xm43 xvocmbuf.xm44 xbias.xm60 xbias.xm61 xbias.xm63 xbias.xm63b xbias.xm53 xbias.xm54 )
set bias_pfet = ( xbias.xm3 xbias.xm4 xbias.xm5 xbias.xm8 xbias.xm10 xbias.xm10b xbias.xm10c xbias.xm10d xbias.xm12 xbias.xm12b xbias.xm12c xbias.xm12d xbias.xm14 xbias.xm16 xvocmbuf.xm18 xbias.xm21 xbias.xm23 xvocmbuf.xm42 xbias.xm49 xbias.xm62 xbias.xm52 )
set bias_nlvt = ( xvocmbuf.xm30 xvocmbuf.xm32 xvocmbuf.xm34 xbias.xm50 xbias.xm51 )
set bias_plvt = ( xvocmbuf.xm31 xvocmbuf.xm33 xvocmbuf.xm35 xvocmbuf.xm40 xvocmbuf.xm41 )
set bias_res = ( xbias.xr1 xbias.xr2 xbias.xr3 xbias.xr4 xbias.xr5 xbias.xr10 xbias.xr11 xbias.xr12 xbias.xr13 xbias.xr14 xbias.xr15 xbias.xr16 xbias.xr17 xbias.xr18 )
set adc_nlvt = ( xamp.xshsa.xm1 xamp.xshsb.xm1 )
set adc_plvt = ( xamp.xshsa.xm2 xamp.xshsb.xm2 )

* Every analysis starts from an empty set of plots, so a run that fails
* leaves no older vector behind to be read in its place.

* reset: operating point, DC holds and the summing-node capacitance. Cp is
* the input device's gate capacitance at this bias plus about 15 fF of
* switch diffusion, overlap and wire on inn.
alterparam pshr = 1
reset
op
let holds = vector(5)
let holds[0] = abs(i(lhp))
let holds[1] = abs(i(lhn))
let holds[2] = abs(i(lhsa))
let holds[3] = abs(i(lhsb))
let holds[4] = abs(i(lhcm))
let hold_reset = vecmax(holds)
let cu = @c.xunit.c1[capacitance]
let cp = @m.xinput.msky130_fd_pr__pfet_01v8_lvt[cgg] + 15f
let ratio_value = (5 * cu + cp) / (4 * cu)
set hold_reset = "$&hold_reset"
set ratio_value = "$&ratio_value"
destroy all

alterparam ratio = $ratio_value
reset
noise v(frozen) vreference dec 20 $&const.f_low 10g 1
let column = 0 * onoise_total
foreach dev $column_nfet
  let column = column + "onoise_total.m.{$dev}.msky130_fd_pr__nfet_01v8"^2
end
foreach dev $column_nlvt
  let column = column + "onoise_total.m.{$dev}.msky130_fd_pr__nfet_01v8_lvt"^2
end
foreach dev $column_res
  let column = column + "onoise_total_r.$dev"^2
end
let bias = 0 * onoise_total
foreach dev $bias_nfet
  let bias = bias + "onoise_total.m.{$dev}.msky130_fd_pr__nfet_01v8"^2
end
foreach dev $bias_pfet
  let bias = bias + "onoise_total.m.{$dev}.msky130_fd_pr__pfet_01v8"^2
end
foreach dev $bias_nlvt
  let bias = bias + "onoise_total.m.{$dev}.msky130_fd_pr__nfet_01v8_lvt"^2
end
foreach dev $bias_plvt
  let bias = bias + "onoise_total.m.{$dev}.msky130_fd_pr__pfet_01v8_lvt"^2
end
foreach dev $bias_res
  let bias = bias + "onoise_total_r.{$dev}.rbody"^2 + "onoise_total_r.{$dev}.rhead"^2
end
let reference = onoise_total_rref^2
let amplifier = onoise_total^2 - column - bias - reference
set reset_column = "$&column"
set reset_bias = "$&bias"
set reset_reference = "$&reference"
set reset_amplifier = "$&amplifier"
destroy all

* signal: operating point, DC holds and the gain from the reference input
alterparam pshr = 0
reset
op
let holds = vector(5)
let holds[0] = abs(i(lhp))
let holds[1] = abs(i(lhn))
let holds[2] = abs(i(lhsa))
let holds[3] = abs(i(lhsb))
let holds[4] = abs(i(lhcm))
let hold_signal = vecmax(holds)
set hold_signal = "$&hold_signal"
destroy all
ac lin 1 1meg 1meg
let gain = mag(v(outp) - v(outn)) / mag(v(vref))
set gain = "$&gain"
destroy all

noise v(outp, outn) vreference dec 20 $&const.f_low 10g 1
let column = 0 * onoise_total
foreach dev $column_nfet
  let column = column + "onoise_total.m.{$dev}.msky130_fd_pr__nfet_01v8"^2
end
foreach dev $column_nlvt
  let column = column + "onoise_total.m.{$dev}.msky130_fd_pr__nfet_01v8_lvt"^2
end
foreach dev $column_res
  let column = column + "onoise_total_r.$dev"^2
end
let bias = 0 * onoise_total
foreach dev $bias_nfet
  let bias = bias + "onoise_total.m.{$dev}.msky130_fd_pr__nfet_01v8"^2
end
foreach dev $bias_pfet
  let bias = bias + "onoise_total.m.{$dev}.msky130_fd_pr__pfet_01v8"^2
end
foreach dev $bias_nlvt
  let bias = bias + "onoise_total.m.{$dev}.msky130_fd_pr__nfet_01v8_lvt"^2
end
foreach dev $bias_plvt
  let bias = bias + "onoise_total.m.{$dev}.msky130_fd_pr__pfet_01v8_lvt"^2
end
foreach dev $bias_res
  let bias = bias + "onoise_total_r.{$dev}.rbody"^2 + "onoise_total_r.{$dev}.rhead"^2
end
let adc = 0 * onoise_total
foreach dev $adc_nlvt
  let adc = adc + "onoise_total.m.{$dev}.msky130_fd_pr__nfet_01v8_lvt"^2
end
foreach dev $adc_plvt
  let adc = adc + "onoise_total.m.{$dev}.msky130_fd_pr__pfet_01v8_lvt"^2
end
let reference = onoise_total_rref^2
let amplifier = onoise_total^2 - column - bias - reference - adc
set signal_column = "$&column"
set signal_bias = "$&bias"
set signal_reference = "$&reference"
set signal_adc = "$&adc"
set signal_amplifier = "$&amplifier"
destroy all

* Terms in uV at the column. The holds carry the OTA's current mismatch.
* Noise goes as the square root of a branch current, so up to 4 uA (a tenth
* of a 40 uA branch) moves no term by more than about 5 %. Above that no
* total is given.
let g2 = $gain^2
let reset_uv = 1e6 * sqrt($reset_amplifier)
let signal_uv = 1e6 * sqrt($signal_amplifier / g2)
let column_uv = 1e6 * sqrt($reset_column + $signal_column / g2)
let bias_uv = 1e6 * sqrt($reset_bias + $signal_bias / g2)
let adc_uv = 1e6 * sqrt($signal_adc / g2)
let reference_uv = 1e6 * sqrt($reset_reference + $signal_reference / g2)
let hold_ua = 1e6 * $hold_reset
if $hold_signal > $hold_reset
  let hold_ua = 1e6 * $hold_signal
end
echo summing_ratio = $ratio_value
echo gain = $gain
echo hold_ua = $&hold_ua
echo reset_uv = $&reset_uv
echo signal_uv = $&signal_uv
echo column_uv = $&column_uv
echo bias_uv = $&bias_uv
echo adc_uv = $&adc_uv
echo reference_uv = $&reference_uv
* The bench's 1 kOhm reference resistor is left out of the total, because
* the reference and its source impedance belong to the system, not the IP.
if hold_ua < 4
  let read_noise_uv = sqrt(reset_uv^2 + signal_uv^2 + column_uv^2 + bias_uv^2 + adc_uv^2)
  echo read_noise_uv = $&read_noise_uv
else
  echo a DC hold carries more than 4 uA, so no read noise is reported
end
.endc
.end
