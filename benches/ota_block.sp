Dartcol ota_block: open-loop DC gain of the OTA alone

vsup vdd 0 {vdd}
xdut vdd 0 inp inn outp outn vcmfb vbp vbpc vbn vbnc ota

* Bias lines, each a bench current into diode-connected devices built like
* the bias cell's, cascoded where the bias cell cascodes them
ibp vbp 0 20u
xbpf0 bpfoot vbp vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xbpf1 bpfoot vbp vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xbpf2 bpfoot vbp vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xbpf3 bpfoot vbp vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xbpc0 vbp vbpc bpfoot vdd sky130_fd_pr__pfet_01v8 L=0.5 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xbpc1 vbp vbpc bpfoot vdd sky130_fd_pr__pfet_01v8 L=0.5 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xbpc2 vbp vbpc bpfoot vdd sky130_fd_pr__pfet_01v8 L=0.5 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xbpc3 vbp vbpc bpfoot vdd sky130_fd_pr__pfet_01v8 L=0.5 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

ibpc vbpc 0 2u
xbpcd vbpc vbpc bpcsrc vdd sky130_fd_pr__pfet_01v8 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrbpc vdd bpcsrc 0 sky130_fd_pr__res_high_po W=0.35 L=145

ibn vdd vbn 20u
xbnc0 vbn vbnc bnfoot 0 sky130_fd_pr__nfet_01v8 L=1 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xbnc1 vbn vbnc bnfoot 0 sky130_fd_pr__nfet_01v8 L=1 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xbnc2 vbn vbnc bnfoot 0 sky130_fd_pr__nfet_01v8 L=1 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xbnc3 vbn vbnc bnfoot 0 sky130_fd_pr__nfet_01v8 L=1 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xbnc4 vbn vbnc bnfoot 0 sky130_fd_pr__nfet_01v8 L=1 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xbnc5 vbn vbnc bnfoot 0 sky130_fd_pr__nfet_01v8 L=1 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xbnc6 vbn vbnc bnfoot 0 sky130_fd_pr__nfet_01v8 L=1 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xbnc7 vbn vbnc bnfoot 0 sky130_fd_pr__nfet_01v8 L=1 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xbnf0 bnfoot vbn 0 0 sky130_fd_pr__nfet_01v8 L=1 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xbnf1 bnfoot vbn 0 0 sky130_fd_pr__nfet_01v8 L=1 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xbnf2 bnfoot vbn 0 0 sky130_fd_pr__nfet_01v8 L=1 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xbnf3 bnfoot vbn 0 0 sky130_fd_pr__nfet_01v8 L=1 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xbnf4 bnfoot vbn 0 0 sky130_fd_pr__nfet_01v8 L=1 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xbnf5 bnfoot vbn 0 0 sky130_fd_pr__nfet_01v8 L=1 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

ibnc vdd vbnc 2u
xbncd vbnc vbnc bncsrc 0 sky130_fd_pr__nfet_01v8 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrbnc bncsrc 0 0 sky130_fd_pr__res_high_po W=0.35 L=45

ibcm vdd vbcm 10u
xbcmc0 vbcm vbnc bcmfoot 0 sky130_fd_pr__nfet_01v8 L=1 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xbcmc1 vbcm vbnc bcmfoot 0 sky130_fd_pr__nfet_01v8 L=1 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xbcmc2 vbcm vbnc bcmfoot 0 sky130_fd_pr__nfet_01v8 L=1 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xbcmc3 vbcm vbnc bcmfoot 0 sky130_fd_pr__nfet_01v8 L=1 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xbcmf0 bcmfoot vbcm 0 0 sky130_fd_pr__nfet_01v8 L=1 W=2.5 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
xbcmf1 bcmfoot vbcm 0 0 sky130_fd_pr__nfet_01v8 L=1 W=2.5 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
xbcmf2 bcmfoot vbcm 0 0 sky130_fd_pr__nfet_01v8 L=1 W=2.5 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
xbcmf3 bcmfoot vbcm 0 0 sky130_fd_pr__nfet_01v8 L=1 W=2.5 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
xbcmf4 bcmfoot vbcm 0 0 sky130_fd_pr__nfet_01v8 L=1 W=2.5 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
xbcmf5 bcmfoot vbcm 0 0 sky130_fd_pr__nfet_01v8 L=1 W=2.5 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58

* Inputs at vocm, driven differentially through 1 kOhm
vcm cm 0 {vdd*448/983}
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
