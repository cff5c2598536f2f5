v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bootstrapped row-select driver} -120 -400 0 0 0.4 0.4 {}
T {The reset driver's bootstrap with a small boost. Boot is precharged
to VDD and out starts at vss, so out settles at (2 Cb + Cboot) VDD /
(Cb + Cboot + Cout). Both Cb and most of Cout are MIM, so the ratio holds
over the cap corners and out sits 0.43 to 0.44 V above VDD at every corner.
That lifts row select clear of the follower near a VDD reset and keeps the
row-select oxide under 1.95 V with the column at its floor. Held high, the
boost leaks away through the pull-down, so the sequencer drops its input for one
count in every 100 while idle.} -120 -360 0 0 0.25 0.25 {}
T {input inverter} -120 110 0 0 0.2 0.2 {}
T {kick driver} 160 110 0 0 0.2 0.2 {}
T {precharge, thick oxide, n-well on boot} 440 110 0 0 0.2 0.2 {}
T {thick-oxide pass device} 720 110 0 0 0.2 0.2 {}
T {cascoded pull-down, M7 thick oxide} 1000 110 0 0 0.2 0.2 {}
T {Cb 7.5 x 7.5 um, and 5 x 5 um on out
as the row line's load} 1280 110 0 0 0.2 0.2 {}
T {MIM bottom plate and
wire estimates} 1440 110 0 0 0.2 0.2 {}
C {devices/ipin.sym} -100 300 0 0 {name=p1 lab=vdd}
C {devices/ipin.sym} -100 330 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -100 360 0 0 {name=p3 lab=in}
C {devices/opin.sym} -60 390 0 0 {name=p4 lab=out}
C {sky130_fd_pr/pfet_01v8.sym} 0 -100 0 0 {name=M1
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} -20 -100 0 0 {name=l_M1g lab=in}
C {devices/lab_pin.sym} 20 -130 0 1 {name=l_M1t lab=vdd}
C {devices/lab_pin.sym} 20 -70 0 1 {name=l_M1b lab=inb}
C {devices/lab_pin.sym} 20 -100 0 1 {name=l_M1w lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M2
L=0.15
W=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} -20 0 0 0 {name=l_M2g lab=in}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l_M2t lab=inb}
C {devices/lab_pin.sym} 20 30 0 1 {name=l_M2b lab=vss}
C {devices/lab_pin.sym} 20 0 0 1 {name=l_M2w lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 280 -100 0 0 {name=M3
L=0.15
W=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 260 -100 0 0 {name=l_M3g lab=inb}
C {devices/lab_pin.sym} 300 -130 0 1 {name=l_M3t lab=vdd}
C {devices/lab_pin.sym} 300 -70 0 1 {name=l_M3b lab=kick}
C {devices/lab_pin.sym} 300 -100 0 1 {name=l_M3w lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 280 0 0 0 {name=M4
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 260 0 0 0 {name=l_M4g lab=inb}
C {devices/lab_pin.sym} 300 -30 0 1 {name=l_M4t lab=kick}
C {devices/lab_pin.sym} 300 30 0 1 {name=l_M4b lab=vss}
C {devices/lab_pin.sym} 300 0 0 1 {name=l_M4w lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 560 -100 0 0 {name=M5
L=0.5
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 540 -100 0 0 {name=l_M5g lab=out}
C {devices/lab_pin.sym} 580 -130 0 1 {name=l_M5t lab=boot}
C {devices/lab_pin.sym} 580 -70 0 1 {name=l_M5b lab=vdd}
C {devices/lab_pin.sym} 580 -100 0 1 {name=l_M5w lab=boot}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 840 -100 0 0 {name=M6
L=0.5
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 820 -100 0 0 {name=l_M6g lab=inb}
C {devices/lab_pin.sym} 860 -130 0 1 {name=l_M6t lab=boot}
C {devices/lab_pin.sym} 860 -70 0 1 {name=l_M6b lab=out}
C {devices/lab_pin.sym} 860 -100 0 1 {name=l_M6w lab=boot}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1120 -100 0 0 {name=M7
L=0.5
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 1100 -100 0 0 {name=l_M7g lab=vdd}
C {devices/lab_pin.sym} 1140 -130 0 1 {name=l_M7t lab=out}
C {devices/lab_pin.sym} 1140 -70 0 1 {name=l_M7b lab=mid}
C {devices/lab_pin.sym} 1140 -100 0 1 {name=l_M7w lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1120 0 0 0 {name=M8
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1100 0 0 0 {name=l_M8g lab=inb}
C {devices/lab_pin.sym} 1140 -30 0 1 {name=l_M8t lab=mid}
C {devices/lab_pin.sym} 1140 30 0 1 {name=l_M8b lab=vss}
C {devices/lab_pin.sym} 1140 0 0 1 {name=l_M8w lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1360 -50 0 0 {name=C1 model=cap_mim_m3_1 W=7.5 L=7.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1360 -80 0 0 {name=l_C1t lab=boot}
C {devices/lab_pin.sym} 1360 -20 0 0 {name=l_C1b lab=kick}
C {devices/capa.sym} 1460 -50 0 0 {name=cbp value=4f m=1}
C {devices/lab_pin.sym} 1460 -80 0 0 {name=l_cbpt lab=kick}
C {devices/lab_pin.sym} 1460 -20 0 0 {name=l_cbpb lab=vss}
C {devices/capa.sym} 1540 -50 0 0 {name=cwboot value=1f m=1}
C {devices/lab_pin.sym} 1540 -80 0 0 {name=l_cwboott lab=boot}
C {devices/lab_pin.sym} 1540 -20 0 0 {name=l_cwbootb lab=vss}
C {devices/capa.sym} 1620 -50 0 0 {name=cwout value=10f m=1}
C {devices/lab_pin.sym} 1620 -80 0 0 {name=l_cwoutt lab=out}
C {devices/lab_pin.sym} 1620 -20 0 0 {name=l_cwoutb lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1700 -50 0 0 {name=C2 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1700 -80 0 0 {name=l_C2t lab=out}
C {devices/lab_pin.sym} 1700 -20 0 0 {name=l_C2b lab=vss}
