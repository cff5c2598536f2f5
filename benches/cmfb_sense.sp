Dartcol cmfb_sense: share of the output common mode that reaches vcmfb

* Four copies of the CMFB, with Cs across vcmfb and the outputs (cm2) or on
* refresh (cm1), each driven at its outputs in common or differential mode.
* Phases, vocm and vbcm come through 1 kOhm, the outputs through 100 Ohm, and
* vcmfb is held at vbcm for DC only.

.param vocm_level = {4 * vdd / 9}
.param vbcm_level = 0.7

.subckt rig vdd params: pcm1=0 pcm2=0 ap=0 an=0
vp1 p1 0 {pcm1 * vdd}
rp1 p1 cm1 1k
vp1b p1b 0 {(1 - pcm1) * vdd}
rp1b p1b cm1b 1k
vp2 p2 0 {pcm2 * vdd}
rp2 p2 cm2 1k
vp2b p2b 0 {(1 - pcm2) * vdd}
rp2b p2b cm2b 1k
vm m 0 {vocm_level}
rm m vocm 1k
vb b 0 {vbcm_level}
rb b vbcm 1k
vop op 0 dc {vocm_level} ac {ap}
rop op outp 100
von on 0 dc {vocm_level} ac {an}
ron on outn 100
xdut vdd 0 outp outn vcmfb vocm vbcm cm1 cm1b cm2 cm2b cmfb
lhold vcmfb vbcm 1G
.ends

vsup vdd 0 {vdd}
xsc vdd rig pcm1=0 pcm2=1 ap=1 an=1
xsd vdd rig pcm1=0 pcm2=1 ap=0.5 an=-0.5
xrc vdd rig pcm1=1 pcm2=0 ap=1 an=1
xrd vdd rig pcm1=1 pcm2=0 ap=0.5 an=-0.5

.control
set num_threads=1
ac lin 1 1meg 1meg
let sense = real(mag(v(xsc.vcmfb)))
let refresh = real(mag(v(xrc.vcmfb)))
let leak_sense = real(mag(v(xsd.vcmfb)))
let leak_refresh = real(mag(v(xrd.vcmfb)))
let cm_gain = min(sense, refresh)
let dm_leak = 100 * max(leak_sense, leak_refresh)
echo "cm_gain_sense = $&sense"
echo "cm_gain_refresh = $&refresh"
echo "cm_gain = $&cm_gain"
echo "dm_leak_pct = $&dm_leak"
.endc

.end
