v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {switched-capacitor CMFB} -200 -500 0 0 0.25 0.25 {}
C {devices/iopin.sym} -160 -420 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -160 -390 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -200 -360 0 0 {name=p3 lab=outp}
C {devices/ipin.sym} -200 -330 0 0 {name=p4 lab=outn}
C {devices/opin.sym} -240 -300 0 0 {name=p5 lab=vcmfb}
C {devices/ipin.sym} -200 -270 0 0 {name=p6 lab=vocm}
C {devices/ipin.sym} -200 -240 0 0 {name=p7 lab=vbcm}
C {devices/ipin.sym} -200 -210 0 0 {name=p8 lab=cm1}
C {devices/ipin.sym} -200 -180 0 0 {name=p9 lab=cm1b}
C {devices/ipin.sym} -200 -150 0 0 {name=p10 lab=cm2}
C {devices/ipin.sym} -200 -120 0 0 {name=p11 lab=cm2b}
T {Cc 7 x 7 um (103 fF) per side, top plates on vcmfb} 0 -500 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 -400 0 0 {name=Ccp model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 -430 0 0 {name=l1 lab=vcmfb}
C {devices/lab_pin.sym} 0 -370 0 0 {name=l2 lab=outp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 -400 0 0 {name=Ccn model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 100 -430 0 0 {name=l3 lab=vcmfb}
C {devices/lab_pin.sym} 100 -370 0 0 {name=l4 lab=outn}
T {Cs 7 x 7 um (103 fF), matched to Cc. The vcmfb sinks of the OTA hang about 0.6 pF of gate on vcmfb, and at 4 x 4 um the first line after power-up was still 12.5 mV off at ss, 1.7 V, 85 C} 200 -500 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 -400 0 0 {name=Csp model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 200 -430 0 0 {name=l5 lab=cstp}
C {devices/lab_pin.sym} 200 -370 0 0 {name=l6 lab=csbp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 -400 0 0 {name=Csn model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 -430 0 0 {name=l7 lab=cstn}
C {devices/lab_pin.sym} 300 -370 0 0 {name=l8 lab=csbn}
T {refresh switches, lvt gates at half the scswitch size because Cs is small} 0 -300 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 -200 0 0 {name=M1n
L=0.15
W=1.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} -20 -200 0 0 {name=l9 lab=cm1}
C {devices/lab_pin.sym} 20 -230 0 1 {name=l10 lab=cstp}
C {devices/lab_pin.sym} 20 -170 0 1 {name=l11 lab=vbcm}
C {devices/lab_pin.sym} 20 -200 0 1 {name=l12 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 -200 0 0 {name=M1p
L=0.35
W=3
nf=1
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
C {devices/lab_pin.sym} 80 -200 0 0 {name=l13 lab=cm1b}
C {devices/lab_pin.sym} 120 -170 0 1 {name=l14 lab=vbcm}
C {devices/lab_pin.sym} 120 -230 0 1 {name=l15 lab=cstp}
C {devices/lab_pin.sym} 120 -200 0 1 {name=l16 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 240 -200 0 0 {name=M2n
L=0.15
W=1.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 220 -200 0 0 {name=l17 lab=cm1}
C {devices/lab_pin.sym} 260 -230 0 1 {name=l18 lab=csbp}
C {devices/lab_pin.sym} 260 -170 0 1 {name=l19 lab=vocm}
C {devices/lab_pin.sym} 260 -200 0 1 {name=l20 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 340 -200 0 0 {name=M2p
L=0.35
W=3
nf=1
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
C {devices/lab_pin.sym} 320 -200 0 0 {name=l21 lab=cm1b}
C {devices/lab_pin.sym} 360 -170 0 1 {name=l22 lab=vocm}
C {devices/lab_pin.sym} 360 -230 0 1 {name=l23 lab=csbp}
C {devices/lab_pin.sym} 360 -200 0 1 {name=l24 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 480 -200 0 0 {name=M3n
L=0.15
W=1.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 460 -200 0 0 {name=l25 lab=cm2}
C {devices/lab_pin.sym} 500 -230 0 1 {name=l26 lab=cstp}
C {devices/lab_pin.sym} 500 -170 0 1 {name=l27 lab=vcmfb}
C {devices/lab_pin.sym} 500 -200 0 1 {name=l28 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 580 -200 0 0 {name=M3p
L=0.35
W=3
nf=1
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
C {devices/lab_pin.sym} 560 -200 0 0 {name=l29 lab=cm2b}
C {devices/lab_pin.sym} 600 -170 0 1 {name=l30 lab=vcmfb}
C {devices/lab_pin.sym} 600 -230 0 1 {name=l31 lab=cstp}
C {devices/lab_pin.sym} 600 -200 0 1 {name=l32 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 720 -200 0 0 {name=M4n
L=0.15
W=1.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 700 -200 0 0 {name=l33 lab=cm2}
C {devices/lab_pin.sym} 740 -230 0 1 {name=l34 lab=csbp}
C {devices/lab_pin.sym} 740 -170 0 1 {name=l35 lab=outp}
C {devices/lab_pin.sym} 740 -200 0 1 {name=l36 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 820 -200 0 0 {name=M4p
L=0.35
W=3
nf=1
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
C {devices/lab_pin.sym} 800 -200 0 0 {name=l37 lab=cm2b}
C {devices/lab_pin.sym} 840 -170 0 1 {name=l38 lab=outp}
C {devices/lab_pin.sym} 840 -230 0 1 {name=l39 lab=csbp}
C {devices/lab_pin.sym} 840 -200 0 1 {name=l40 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 960 -200 0 0 {name=M5n
L=0.15
W=1.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 940 -200 0 0 {name=l41 lab=cm1}
C {devices/lab_pin.sym} 980 -230 0 1 {name=l42 lab=cstn}
C {devices/lab_pin.sym} 980 -170 0 1 {name=l43 lab=vbcm}
C {devices/lab_pin.sym} 980 -200 0 1 {name=l44 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1060 -200 0 0 {name=M5p
L=0.35
W=3
nf=1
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
C {devices/lab_pin.sym} 1040 -200 0 0 {name=l45 lab=cm1b}
C {devices/lab_pin.sym} 1080 -170 0 1 {name=l46 lab=vbcm}
C {devices/lab_pin.sym} 1080 -230 0 1 {name=l47 lab=cstn}
C {devices/lab_pin.sym} 1080 -200 0 1 {name=l48 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 -200 0 0 {name=M6n
L=0.15
W=1.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1180 -200 0 0 {name=l49 lab=cm1}
C {devices/lab_pin.sym} 1220 -230 0 1 {name=l50 lab=csbn}
C {devices/lab_pin.sym} 1220 -170 0 1 {name=l51 lab=vocm}
C {devices/lab_pin.sym} 1220 -200 0 1 {name=l52 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1300 -200 0 0 {name=M6p
L=0.35
W=3
nf=1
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
C {devices/lab_pin.sym} 1280 -200 0 0 {name=l53 lab=cm1b}
C {devices/lab_pin.sym} 1320 -170 0 1 {name=l54 lab=vocm}
C {devices/lab_pin.sym} 1320 -230 0 1 {name=l55 lab=csbn}
C {devices/lab_pin.sym} 1320 -200 0 1 {name=l56 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1440 -200 0 0 {name=M7n
L=0.15
W=1.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1420 -200 0 0 {name=l57 lab=cm2}
C {devices/lab_pin.sym} 1460 -230 0 1 {name=l58 lab=cstn}
C {devices/lab_pin.sym} 1460 -170 0 1 {name=l59 lab=vcmfb}
C {devices/lab_pin.sym} 1460 -200 0 1 {name=l60 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1540 -200 0 0 {name=M7p
L=0.35
W=3
nf=1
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
C {devices/lab_pin.sym} 1520 -200 0 0 {name=l61 lab=cm2b}
C {devices/lab_pin.sym} 1560 -170 0 1 {name=l62 lab=vcmfb}
C {devices/lab_pin.sym} 1560 -230 0 1 {name=l63 lab=cstn}
C {devices/lab_pin.sym} 1560 -200 0 1 {name=l64 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1680 -200 0 0 {name=M8n
L=0.15
W=1.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1660 -200 0 0 {name=l65 lab=cm2}
C {devices/lab_pin.sym} 1700 -230 0 1 {name=l66 lab=csbn}
C {devices/lab_pin.sym} 1700 -170 0 1 {name=l67 lab=outn}
C {devices/lab_pin.sym} 1700 -200 0 1 {name=l68 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1780 -200 0 0 {name=M8p
L=0.35
W=3
nf=1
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
C {devices/lab_pin.sym} 1760 -200 0 0 {name=l69 lab=cm2b}
C {devices/lab_pin.sym} 1800 -170 0 1 {name=l70 lab=outn}
C {devices/lab_pin.sym} 1800 -230 0 1 {name=l71 lab=csbn}
C {devices/lab_pin.sym} 1800 -200 0 1 {name=l72 lab=vdd}
