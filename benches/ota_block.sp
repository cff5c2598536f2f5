Dartcol ota_block: open-loop DC gain of the OTA alone

vsup vdd 0 {vdd}
xdut vdd 0 inp inn outp outn vcmfb vbp vbpc vbn vbnc ota

* Bias lines, each a bench current into diode-connected devices built like
* the bias cell's, cascoded where the bias cell cascodes them
ibp vbp 0 20u
xbpf bpfoot vbp vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=20 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
xbpc vbp vbpc bpfoot vdd sky130_fd_pr__pfet_01v8 L=0.5 W=20 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74

ibpc vbpc 0 2u
xbpcd vbpc vbpc bpcsrc vdd sky130_fd_pr__pfet_01v8 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrbpc vdd bpcsrc 0 sky130_fd_pr__res_high_po W=0.35 L=165

ibn vdd vbn 20u
xbnc vbn vbnc bnfoot 0 sky130_fd_pr__nfet_01v8 L=1 W=20 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
xbnf bnfoot vbn 0 0 sky130_fd_pr__nfet_01v8 L=1 W=10 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16

ibnc vdd vbnc 2u
xbncd vbnc vbnc bncsrc 0 sky130_fd_pr__nfet_01v8 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrbnc bncsrc 0 0 sky130_fd_pr__res_high_po W=0.35 L=80

ibcm vdd vbcm 10u
xbcmc vbcm vbnc bcmfoot 0 sky130_fd_pr__nfet_01v8 L=1 W=10 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xbcmf bcmfoot vbcm 0 0 sky130_fd_pr__nfet_01v8 L=1 W=5 nf=2 ad=0.725 as=1.45 pd=5.58 ps=11.16

* Inputs at vocm, driven differentially through 1 kOhm
vcm cm 0 {4*vdd/9}
vdp psrc cm dc 0 ac 0.5
vdn nsrc cm dc 0 ac 0.5 180
rip psrc inp 1k
rin nsrc inn 1k

* DC holds at the reset-phase levels, open at every measured frequency
lhp outp cm 1G
lhn outn cm 1G
lhcm vcmfb vbcm 1G

.control
set num_threads=1
ac dec 20 1 100k
let adb = db(v(outp) - v(outn))
meas ac gain10 find adb at=10
set gain = "$&gain10"

op
let hold_outp_ua = i(lhp) * 1e6
let hold_outn_ua = i(lhn) * 1e6
print hold_outp_ua hold_outn_ua
let op_tail_v = v(xdut.tail)
let op_foldp_v = v(xdut.foldp)
let op_foldn_v = v(xdut.foldn)
let op_srcp_v = v(xdut.srcp)
print op_tail_v op_foldp_v op_foldn_v op_srcp_v
let worst = abs(i(lhp))
if abs(i(lhn)) > worst
  let worst = abs(i(lhn))
end

* A hold current above 2% of a cascode branch means the bench's bias does not
* set the operating point, so no gain is reported
if worst < 0.8e-6
  echo dc_gain_db = $gain
else
  echo an output hold carries more than 0.8 uA, so no gain is reported
end
.endc
.end
