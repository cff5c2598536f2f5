Dartcol ota_ac: OTA open-loop gain with CMFB and amplify-phase loads
.include $ROOT/spice/colamp.spice

vsup vdd 0 {vdd}
xbias vdd 0 vbp vbpc vbn vbnc vbcm vbcol vtap pb nb vdd bias
xvocmbuf vdd 0 vtap pb nb vocm vocm_loop vocm_loop vocmbuf

* gain 4 amplify phase with the ADC capacitors connected
vshr shr 0 0
vcfr cfr 0 0
vgsel gsel 0 0
vshs shs 0 {vdd}
vcm1 cm1 0 0
vcm2 cm2 0 0

vcol colsrc 0 0.73
rcol colsrc col 1k
vref refsrc 0 0.73
rref refsrc vref 1k

* The OTA inputs are driven on their own pins, at vocm, while the summing
* nodes of the array stay on their holds, so the outputs carry the feedback
* capacitors as load but no signal comes back.
xamp vdd 0 col vref outp outn vocm vbcm vbp vbpc vbn vbnc shr cfr gsel shs cm1 cm2
+ otap otan ota_inp ota_inn vcmfb otap otan inp inn vcmfb colamp_core
eip ota_inp vocm vin 0 0.5
ein ota_inn vocm vin 0 -0.5
vin vin 0 dc 0 ac 1

cadcp outp 0 0.5p
cadcn outn 0 0.5p

* DC holds at the reset-phase levels
lhp otap vocm 1G
lhn otan vocm 1G
lhap outp vocm 1G
lhan outn vocm 1G
lhsa inn otap 1G
lhsb inp otan 1G
lhcm vcmfb vbcm 1G

.control
set num_threads=1
let worst = 0
op
let ip = abs(i(lhp)) + abs(i(lhap)) + abs(i(lhsa))
let in = abs(i(lhn)) + abs(i(lhan)) + abs(i(lhsb))
let icm = abs(i(lhcm))
let i_outp_ua = ip*1e6
let i_outn_ua = in*1e6
let i_vcmfb_ua = icm*1e6
print i_outp_ua i_outn_ua i_vcmfb_ua
let op_tail_v = v(xamp.xota.tail)
let op_foldp_v = v(xamp.xota.foldp)
let op_srcp_v = v(xamp.xota.srcp)
let op_vcmfb_v = v(vcmfb)
print op_tail_v op_foldp_v op_srcp_v op_vcmfb_v
let worst = ip
if in > worst
  let worst = in
end
if icm > worst
  let worst = icm
end

ac dec 40 10 10g
let a = v(otap) - v(otan)
let adb = db(a)
meas ac gain10 find adb at=10
meas ac fu when adb=0
let ugf = fu/1e6
if worst < 0.8e-6
  echo dc_gain_db = $&gain10
  echo ugf_mhz = $&ugf
else
  echo a DC hold carries more than 0.8 uA, so no gain is reported
end
.endc
.end
