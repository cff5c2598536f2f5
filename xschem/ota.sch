v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {folded cascode OTA, lvt PMOS input pair} -200 -560 0 0 0.25 0.25 {}
C {devices/iopin.sym} -160 -480 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -160 -450 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -200 -420 0 0 {name=p3 lab=inp}
C {devices/ipin.sym} -200 -390 0 0 {name=p4 lab=inn}
C {devices/opin.sym} -240 -360 0 0 {name=p5 lab=outp}
C {devices/opin.sym} -240 -330 0 0 {name=p6 lab=outn}
C {devices/ipin.sym} -200 -300 0 0 {name=p7 lab=vcmfb}
C {devices/ipin.sym} -200 -270 0 0 {name=p8 lab=vbp}
C {devices/ipin.sym} -200 -240 0 0 {name=p9 lab=vbpc}
C {devices/ipin.sym} -200 -210 0 0 {name=p10 lab=vbn}
C {devices/ipin.sym} -200 -180 0 0 {name=p11 lab=vbnc}
T {tail 70 uA at 1 uA/um, 5 um fingers as in the bias diodes} 250 -490 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -400 0 0 {name=M1
L=1
W=70
nf=14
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
C {devices/lab_pin.sym} 380 -400 0 0 {name=l1 lab=vbp}
C {devices/lab_pin.sym} 420 -370 0 1 {name=l2 lab=tail}
C {devices/lab_pin.sym} 420 -430 0 1 {name=l3 lab=vdd}
C {devices/lab_pin.sym} 420 -400 0 1 {name=l4 lab=vdd}
T {gm 0.57 mS at 35 uA. L = 0.35 keeps the gate load on the summing nodes small. The n-well sits on the tail, so there is no body effect.} 180 -190 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 -250 0 0 {name=M2
L=0.35
W=160
nf=16
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 280 -250 0 0 {name=l5 lab=inp}
C {devices/lab_pin.sym} 320 -220 0 1 {name=l6 lab=foldn}
C {devices/lab_pin.sym} 320 -280 0 1 {name=l7 lab=tail}
C {devices/lab_pin.sym} 320 -250 0 1 {name=l8 lab=tail}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 -250 0 0 {name=M3
L=0.35
W=160
nf=16
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 480 -250 0 0 {name=l9 lab=inn}
C {devices/lab_pin.sym} 520 -220 0 1 {name=l10 lab=foldp}
C {devices/lab_pin.sym} 520 -280 0 1 {name=l11 lab=tail}
C {devices/lab_pin.sym} 520 -250 0 1 {name=l12 lab=tail}
T {PMOS sources 40 uA at 1 uA/um} 700 -490 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 -400 0 0 {name=M4
L=1
W=40
nf=8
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
C {devices/lab_pin.sym} 780 -400 0 0 {name=l13 lab=vbp}
C {devices/lab_pin.sym} 820 -370 0 1 {name=l14 lab=srcp}
C {devices/lab_pin.sym} 820 -430 0 1 {name=l15 lab=vdd}
C {devices/lab_pin.sym} 820 -400 0 1 {name=l16 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1100 -400 0 0 {name=M5
L=1
W=40
nf=8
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
C {devices/lab_pin.sym} 1080 -400 0 0 {name=l17 lab=vbp}
C {devices/lab_pin.sym} 1120 -370 0 1 {name=l18 lab=srcn}
C {devices/lab_pin.sym} 1120 -430 0 1 {name=l19 lab=vdd}
C {devices/lab_pin.sym} 1120 -400 0 1 {name=l20 lab=vdd}
T {PMOS cascodes 40 uA at 1 uA/um} 700 -310 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 -250 0 0 {name=M6
L=0.5
W=40
nf=8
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
C {devices/lab_pin.sym} 780 -250 0 0 {name=l21 lab=vbpc}
C {devices/lab_pin.sym} 820 -220 0 1 {name=l22 lab=outp}
C {devices/lab_pin.sym} 820 -280 0 1 {name=l23 lab=srcp}
C {devices/lab_pin.sym} 820 -250 0 1 {name=l24 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1100 -250 0 0 {name=M7
L=0.5
W=40
nf=8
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
C {devices/lab_pin.sym} 1080 -250 0 0 {name=l25 lab=vbpc}
C {devices/lab_pin.sym} 1120 -220 0 1 {name=l26 lab=outn}
C {devices/lab_pin.sym} 1120 -280 0 1 {name=l27 lab=srcn}
C {devices/lab_pin.sym} 1120 -250 0 1 {name=l28 lab=vdd}
T {NMOS cascodes at L = 1 and 0.5 uA/um. The width sets the bottom of the output swing, which is the folding node plus the cascode's VDSAT: at 80 um the VDSAT is about 95 mV at ff, 1.7 V, 85 C against 120 mV at 40 um. Any wider and the drain load on the outputs slows the gain-4 loop.} 700 -160 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 -100 0 0 {name=M8
L=1
W=80
nf=16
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
C {devices/lab_pin.sym} 780 -100 0 0 {name=l29 lab=vbnc}
C {devices/lab_pin.sym} 820 -130 0 1 {name=l30 lab=outp}
C {devices/lab_pin.sym} 820 -70 0 1 {name=l31 lab=foldp}
C {devices/lab_pin.sym} 820 -100 0 1 {name=l32 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1100 -100 0 0 {name=M9
L=1
W=80
nf=16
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
C {devices/lab_pin.sym} 1080 -100 0 0 {name=l33 lab=vbnc}
C {devices/lab_pin.sym} 1120 -130 0 1 {name=l34 lab=outn}
C {devices/lab_pin.sym} 1120 -70 0 1 {name=l35 lab=foldn}
C {devices/lab_pin.sym} 1120 -100 0 1 {name=l36 lab=vss}
T {folding sinks at 0.67 uA/um, 112.5 um for 75 uA, so their VDSAT is about 0.11 V at ff, 1.7 V, 85 C (0.16 V at 2 uA/um) and the folding node can sit lower. A third is on vcmfb, in 2.5 um fingers like the vbcm diode. The vbn part has 1.35 um more, about 0.9 uA, which centres the output current balance with vcmfb at vbcm.} 700 110 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 50 0 0 {name=M10
L=1
W=76.35
nf=15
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
C {devices/lab_pin.sym} 780 50 0 0 {name=l37 lab=vbn}
C {devices/lab_pin.sym} 820 20 0 1 {name=l38 lab=foldp}
C {devices/lab_pin.sym} 820 80 0 1 {name=l39 lab=vss}
C {devices/lab_pin.sym} 820 50 0 1 {name=l40 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 950 50 0 0 {name=M11
L=1
W=37.5
nf=15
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
C {devices/lab_pin.sym} 930 50 0 0 {name=l41 lab=vcmfb}
C {devices/lab_pin.sym} 970 20 0 1 {name=l42 lab=foldp}
C {devices/lab_pin.sym} 970 80 0 1 {name=l43 lab=vss}
C {devices/lab_pin.sym} 970 50 0 1 {name=l44 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1100 50 0 0 {name=M12
L=1
W=76.35
nf=15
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
C {devices/lab_pin.sym} 1080 50 0 0 {name=l45 lab=vbn}
C {devices/lab_pin.sym} 1120 20 0 1 {name=l46 lab=foldn}
C {devices/lab_pin.sym} 1120 80 0 1 {name=l47 lab=vss}
C {devices/lab_pin.sym} 1120 50 0 1 {name=l48 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1250 50 0 0 {name=M13
L=1
W=37.5
nf=15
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
C {devices/lab_pin.sym} 1230 50 0 0 {name=l49 lab=vcmfb}
C {devices/lab_pin.sym} 1270 20 0 1 {name=l50 lab=foldn}
C {devices/lab_pin.sym} 1270 80 0 1 {name=l51 lab=vss}
C {devices/lab_pin.sym} 1270 50 0 1 {name=l52 lab=vss}
