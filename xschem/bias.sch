v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias generator} -400 -620 0 0 0.4 0.4 {}
T {Beta multiplier on res_high_po. Each output is a diode of the
device type, length and finger width that its users have, so each
line keeps its current density over corners, and each mirror ratio is
a count of identical single-finger instances. The vbn, vbcm and vbp
diodes sit under cascodes at their users' density, so their drains
are at the users' drain voltage and channel-length modulation cancels.} -400 -570 0 0 0.2 0.2 {}
C {devices/iopin.sym} -400 -400 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 -370 0 0 {name=p2 lab=vss}
C {devices/opin.sym} -400 -340 0 0 {name=p3 lab=vbp}
C {devices/opin.sym} -400 -310 0 0 {name=p4 lab=vbpc}
C {devices/opin.sym} -400 -280 0 0 {name=p5 lab=vbn}
C {devices/opin.sym} -400 -250 0 0 {name=p6 lab=vbnc}
C {devices/opin.sym} -400 -220 0 0 {name=p7 lab=vbcm}
C {devices/opin.sym} -400 -190 0 0 {name=p8 lab=vbcol}
C {devices/opin.sym} -400 -160 0 0 {name=p9 lab=vtap}
C {devices/opin.sym} -400 -130 0 0 {name=p10 lab=pb}
C {devices/opin.sym} -400 -100 0 0 {name=p11 lab=nb}
C {devices/ipin.sym} -400 -70 0 0 {name=p12 lab=rst_n}

T {reference core} -20 -330 0 0 0.3 0.3 {}
T {4 uA a branch at tt. K = 4 and
R1 = 17 kOhm; 2 um PMOS and 1 um
NMOS fingers carry 1 uA each, so
every copy below is whole fingers.} 380 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -200 0 0 {name=M3
L=2
W=8
nf=4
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
C {devices/lab_pin.sym} -20 -200 0 0 {name=l1 lab=pb}
C {devices/lab_pin.sym} 20 -170 0 1 {name=l2 lab=pb}
C {devices/lab_pin.sym} 20 -230 0 1 {name=l3 lab=vdd}
C {devices/lab_pin.sym} 20 -200 0 1 {name=l4 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 300 -200 0 0 {name=M4
L=2
W=8
nf=4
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
C {devices/lab_pin.sym} 280 -200 0 0 {name=l5 lab=pb}
C {devices/lab_pin.sym} 320 -170 0 1 {name=l6 lab=nb}
C {devices/lab_pin.sym} 320 -230 0 1 {name=l7 lab=vdd}
C {devices/lab_pin.sym} 320 -200 0 1 {name=l8 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M2
L=2
W=16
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
C {devices/lab_pin.sym} -20 0 0 0 {name=l9 lab=nb}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l10 lab=pb}
C {devices/lab_pin.sym} 20 30 0 1 {name=l11 lab=ns}
C {devices/lab_pin.sym} 20 0 0 1 {name=l12 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=M1
L=2
W=4
nf=4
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
C {devices/lab_pin.sym} 280 0 0 0 {name=l13 lab=nb}
C {devices/lab_pin.sym} 320 -30 0 1 {name=l14 lab=nb}
C {devices/lab_pin.sym} 320 30 0 1 {name=l15 lab=vss}
C {devices/lab_pin.sym} 320 0 0 1 {name=l16 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 0 200 0 0 {name=R1
W=1.41
L=74
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 0 170 0 0 {name=l17 lab=ns}
C {devices/lab_pin.sym} 0 230 0 0 {name=l18 lab=vss}
C {devices/lab_pin.sym} -20 200 0 0 {name=l19 lab=vss}

T {start-up} 580 -420 0 0 0.3 0.3 {}
T {M5 and M8 are a 0.3 uA pull-up. With
no current, nb is low, st rises and M7
pulls pb down into nb. Once nb is up,
M6 holds st near vss and M7 is off.} 700 -400 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -300 0 0 {name=M8
L=20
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
C {devices/lab_pin.sym} 580 -300 0 0 {name=l20 lab=vss}
C {devices/lab_pin.sym} 620 -270 0 1 {name=l21 lab=su}
C {devices/lab_pin.sym} 620 -330 0 1 {name=l22 lab=vdd}
C {devices/lab_pin.sym} 620 -300 0 1 {name=l23 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 600 -150 0 0 {name=M5
L=20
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
C {devices/lab_pin.sym} 580 -150 0 0 {name=l24 lab=vss}
C {devices/lab_pin.sym} 620 -120 0 1 {name=l25 lab=st}
C {devices/lab_pin.sym} 620 -180 0 1 {name=l26 lab=su}
C {devices/lab_pin.sym} 620 -150 0 1 {name=l27 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=M6
L=1
W=2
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
C {devices/lab_pin.sym} 580 0 0 0 {name=l28 lab=nb}
C {devices/lab_pin.sym} 620 -30 0 1 {name=l29 lab=st}
C {devices/lab_pin.sym} 620 30 0 1 {name=l30 lab=vss}
C {devices/lab_pin.sym} 620 0 0 1 {name=l31 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 850 -100 0 0 {name=M7
L=1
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
C {devices/lab_pin.sym} 830 -100 0 0 {name=l32 lab=st}
C {devices/lab_pin.sym} 870 -130 0 1 {name=l33 lab=pb}
C {devices/lab_pin.sym} 870 -70 0 1 {name=l34 lab=nb}
C {devices/lab_pin.sym} 870 -100 0 1 {name=l35 lab=vss}

T {NMOS lines} 1080 -330 0 0 0.3 0.3 {}
T {vbn: 4 uA in one 5 um finger at L = 1
(0.8 uA/um), the sinks' finger and density,
1:15 to each side's sinks. vbcm: 4 uA in two
2.5 um fingers, the CMFB sinks' finger, 1:7.5.
M10 and M12 are four 1 uA instances each, so
the two densities stay equal. M60 and M61 on
vbnc carry the OTA cascodes' 0.6 uA/um, so
they are one 6.67 um finger: a cascode only
has to match the folding node's voltage, and
a 5 um finger at 0.8 uA/um left the diode
drains 13 mV low and the output holds 1.6 uA
off. The kit's corner Vt shift depends on
the width of the whole instance, and the
drawn OTA extracts as one instance a finger,
so every diode and copy here that the OTA's
current balance rests on (M11, M13, M20,
M21) is placed finger by finger too.
vbcol: 3 uA in one 4 um finger at L = 2
(0.75 uA/um), as in colload, 2 uA from
M14 and 1 uA through M50, 1:15.
vbnc: cascode replica at 2 uA/um on R2,
so the sink below a cascode sits near
0.17 V at tt (0.19 V at ff, 1.7 V,
85 C), and follows its VDSAT over
corners. A lower node leaves the wide
sinks too close to triode, a higher one
costs the outputs their swing. R2 went
from 45 to 55 um when the OTA's current
rose by a fifth, to keep 60 dB there.} 1100 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 -200 0 0 {name=M10
L=2
W=2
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
C {devices/lab_pin.sym} 1080 -200 0 0 {name=l36 lab=pb}
C {devices/lab_pin.sym} 1120 -170 0 1 {name=l37 lab=vbn_diode}
C {devices/lab_pin.sym} 1120 -230 0 1 {name=l38 lab=vdd}
C {devices/lab_pin.sym} 1120 -200 0 1 {name=l39 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1340 2700 0 0 {name=M10d
L=2
W=2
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
C {devices/lab_pin.sym} 1320 2700 0 0 {name=l373 lab=pb}
C {devices/lab_pin.sym} 1360 2670 0 1 {name=l374 lab=vdd}
C {devices/lab_pin.sym} 1360 2730 0 1 {name=l375 lab=vbn_diode}
C {devices/lab_pin.sym} 1360 2700 0 1 {name=l376 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1220 2700 0 0 {name=M10c
L=2
W=2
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
C {devices/lab_pin.sym} 1200 2700 0 0 {name=l369 lab=pb}
C {devices/lab_pin.sym} 1240 2670 0 1 {name=l370 lab=vdd}
C {devices/lab_pin.sym} 1240 2730 0 1 {name=l371 lab=vbn_diode}
C {devices/lab_pin.sym} 1240 2700 0 1 {name=l372 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1100 2700 0 0 {name=M10b
L=2
W=2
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
C {devices/lab_pin.sym} 1080 2700 0 0 {name=l365 lab=pb}
C {devices/lab_pin.sym} 1120 2670 0 1 {name=l366 lab=vdd}
C {devices/lab_pin.sym} 1120 2730 0 1 {name=l367 lab=vbn_diode}
C {devices/lab_pin.sym} 1120 2700 0 1 {name=l368 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1100 0 0 0 {name=M11
L=1
W=5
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
C {devices/lab_pin.sym} 1080 0 0 0 {name=l40 lab=vbn_diode}
C {devices/lab_pin.sym} 1120 -30 0 1 {name=l41 lab=vbn_foot}
C {devices/lab_pin.sym} 1120 30 0 1 {name=l42 lab=vss}
C {devices/lab_pin.sym} 1120 0 0 1 {name=l43 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1100 -100 0 0 {name=M60
L=1
W=6.67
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
C {devices/lab_pin.sym} 1080 -100 0 0 {name=l225 lab=vbnc}
C {devices/lab_pin.sym} 1120 -130 0 1 {name=l226 lab=vbn_diode}
C {devices/lab_pin.sym} 1120 -70 0 1 {name=l227 lab=vbn_foot}
C {devices/lab_pin.sym} 1120 -100 0 1 {name=l228 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1350 -200 0 0 {name=M12
L=2
W=2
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
C {devices/lab_pin.sym} 1330 -200 0 0 {name=l44 lab=pb}
C {devices/lab_pin.sym} 1370 -170 0 1 {name=l45 lab=vbcm}
C {devices/lab_pin.sym} 1370 -230 0 1 {name=l46 lab=vdd}
C {devices/lab_pin.sym} 1370 -200 0 1 {name=l47 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1590 3500 0 0 {name=M12d
L=2
W=2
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
C {devices/lab_pin.sym} 1570 3500 0 0 {name=l385 lab=pb}
C {devices/lab_pin.sym} 1610 3470 0 1 {name=l386 lab=vdd}
C {devices/lab_pin.sym} 1610 3530 0 1 {name=l387 lab=vbcm}
C {devices/lab_pin.sym} 1610 3500 0 1 {name=l388 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1470 3500 0 0 {name=M12c
L=2
W=2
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
C {devices/lab_pin.sym} 1450 3500 0 0 {name=l381 lab=pb}
C {devices/lab_pin.sym} 1490 3470 0 1 {name=l382 lab=vdd}
C {devices/lab_pin.sym} 1490 3530 0 1 {name=l383 lab=vbcm}
C {devices/lab_pin.sym} 1490 3500 0 1 {name=l384 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1350 3500 0 0 {name=M12b
L=2
W=2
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
C {devices/lab_pin.sym} 1330 3500 0 0 {name=l377 lab=pb}
C {devices/lab_pin.sym} 1370 3470 0 1 {name=l378 lab=vdd}
C {devices/lab_pin.sym} 1370 3530 0 1 {name=l379 lab=vbcm}
C {devices/lab_pin.sym} 1370 3500 0 1 {name=l380 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1350 0 0 0 {name=M13
L=1
W=2.5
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
C {devices/lab_pin.sym} 1330 0 0 0 {name=l48 lab=vbcm}
C {devices/lab_pin.sym} 1370 -30 0 1 {name=l49 lab=vbcm_foot}
C {devices/lab_pin.sym} 1370 30 0 1 {name=l50 lab=vss}
C {devices/lab_pin.sym} 1370 0 0 1 {name=l51 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1350 3800 0 0 {name=M13b
L=1
W=2.5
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
C {devices/lab_pin.sym} 1330 3800 0 0 {name=l261 lab=vbcm}
C {devices/lab_pin.sym} 1370 3770 0 1 {name=l262 lab=vbcm_foot}
C {devices/lab_pin.sym} 1370 3830 0 1 {name=l263 lab=vss}
C {devices/lab_pin.sym} 1370 3800 0 1 {name=l264 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1350 -100 0 0 {name=M61
L=1
W=6.67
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
C {devices/lab_pin.sym} 1330 -100 0 0 {name=l229 lab=vbnc}
C {devices/lab_pin.sym} 1370 -130 0 1 {name=l230 lab=vbcm}
C {devices/lab_pin.sym} 1370 -70 0 1 {name=l231 lab=vbcm_foot}
C {devices/lab_pin.sym} 1370 -100 0 1 {name=l232 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -200 0 0 {name=M14
L=2
W=4
nf=2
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
C {devices/lab_pin.sym} 1580 -200 0 0 {name=l52 lab=pb}
C {devices/lab_pin.sym} 1620 -170 0 1 {name=l53 lab=vbcol_diode}
C {devices/lab_pin.sym} 1620 -230 0 1 {name=l54 lab=vdd}
C {devices/lab_pin.sym} 1620 -200 0 1 {name=l55 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1600 0 0 0 {name=M15
L=2
W=4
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
C {devices/lab_pin.sym} 1580 0 0 0 {name=l56 lab=vbcol_diode}
C {devices/lab_pin.sym} 1620 -30 0 1 {name=l57 lab=vbcol_diode}
C {devices/lab_pin.sym} 1620 30 0 1 {name=l58 lab=vss}
C {devices/lab_pin.sym} 1620 0 0 1 {name=l59 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1850 -200 0 0 {name=M16
L=2
W=4
nf=2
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
C {devices/lab_pin.sym} 1830 -200 0 0 {name=l60 lab=pb}
C {devices/lab_pin.sym} 1870 -170 0 1 {name=l61 lab=vbnc}
C {devices/lab_pin.sym} 1870 -230 0 1 {name=l62 lab=vdd}
C {devices/lab_pin.sym} 1870 -200 0 1 {name=l63 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1850 0 0 0 {name=M17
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
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1830 0 0 0 {name=l64 lab=vbnc}
C {devices/lab_pin.sym} 1870 -30 0 1 {name=l65 lab=vbnc}
C {devices/lab_pin.sym} 1870 30 0 1 {name=l66 lab=nx}
C {devices/lab_pin.sym} 1870 0 0 1 {name=l67 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1950 250 0 0 {name=R2
W=0.35
L=55
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1950 220 0 0 {name=l68 lab=nx}
C {devices/lab_pin.sym} 1950 280 0 0 {name=l69 lab=vss}
C {devices/lab_pin.sym} 1930 250 0 0 {name=l70 lab=vss}

T {PMOS lines} 2130 -330 0 0 0.3 0.3 {}
T {vbp: 6 uA in one 5 um finger at L = 1
(1.2 uA/um), the OTA's finger, 1:14 to the
tail and 1:8 to each source. M62 on vbpc,
one finger at the OTA cascodes' density,
holds the diode drain at the sources'
VDD - 0.26 V. M20 is three copies of one
2.5 um vbcm finger, 7.5 um at 0.8 uA/um,
through M63 on vbnc at 0.6 uA/um, so vbcm
and vbp keep their ratio over corners with
one PMOS finger. A copy from nb ran 2.4 %
off at ss, -20 C, because its drain sat
0.24 V below M1's.
vbpc: cascode replica at 1 uA/um under
R3, so the source below a PMOS cascode
sits about 0.28 V under vdd at tt. That
keeps the sources above VDSAT at the
OTA's raised current and gives the
outputs the rest. R3 also trims the
balance: 145 um left the output holds
at up to 0.7 uA, 160 um at 0.4 uA.} 2150 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2150 -200 0 0 {name=M21
L=1
W=5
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
C {devices/lab_pin.sym} 2130 -200 0 0 {name=l71 lab=vbp_diode}
C {devices/lab_pin.sym} 2170 -170 0 1 {name=l72 lab=vbp_foot}
C {devices/lab_pin.sym} 2170 -230 0 1 {name=l73 lab=vdd}
C {devices/lab_pin.sym} 2170 -200 0 1 {name=l74 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2150 100 0 0 {name=M20
L=1
W=2.5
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
C {devices/lab_pin.sym} 2130 100 0 0 {name=l75 lab=vbcm}
C {devices/lab_pin.sym} 2170 70 0 1 {name=l76 lab=vbp_feed}
C {devices/lab_pin.sym} 2170 130 0 1 {name=l77 lab=vss}
C {devices/lab_pin.sym} 2170 100 0 1 {name=l78 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2150 4700 0 0 {name=M20b
L=1
W=2.5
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
C {devices/lab_pin.sym} 2130 4700 0 0 {name=l293 lab=vbcm}
C {devices/lab_pin.sym} 2170 4670 0 1 {name=l294 lab=vbp_feed}
C {devices/lab_pin.sym} 2170 4730 0 1 {name=l295 lab=vss}
C {devices/lab_pin.sym} 2170 4700 0 1 {name=l296 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2270 4700 0 0 {name=M20c
L=1
W=2.5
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
C {devices/lab_pin.sym} 2250 4700 0 0 {name=l297 lab=vbcm}
C {devices/lab_pin.sym} 2290 4670 0 1 {name=l298 lab=vbp_feed}
C {devices/lab_pin.sym} 2290 4730 0 1 {name=l299 lab=vss}
C {devices/lab_pin.sym} 2290 4700 0 1 {name=l300 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2150 0 0 0 {name=M63
L=1
W=5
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
C {devices/lab_pin.sym} 2130 0 0 0 {name=l237 lab=vbnc}
C {devices/lab_pin.sym} 2170 -30 0 1 {name=l238 lab=vbp_diode}
C {devices/lab_pin.sym} 2170 30 0 1 {name=l239 lab=vbp_feed}
C {devices/lab_pin.sym} 2170 0 0 1 {name=l240 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2150 5000 0 0 {name=M63b
L=1
W=5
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
C {devices/lab_pin.sym} 2130 5000 0 0 {name=l313 lab=vbnc}
C {devices/lab_pin.sym} 2170 4970 0 1 {name=l314 lab=vbp_diode}
C {devices/lab_pin.sym} 2170 5030 0 1 {name=l315 lab=vbp_feed}
C {devices/lab_pin.sym} 2170 5000 0 1 {name=l316 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2150 -100 0 0 {name=M62
L=0.5
W=5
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
C {devices/lab_pin.sym} 2130 -100 0 0 {name=l233 lab=vbpc}
C {devices/lab_pin.sym} 2170 -70 0 1 {name=l234 lab=vbp_diode}
C {devices/lab_pin.sym} 2170 -130 0 1 {name=l235 lab=vbp_foot}
C {devices/lab_pin.sym} 2170 -100 0 1 {name=l236 lab=vdd}
C {sky130_fd_pr/res_high_po.sym} 2400 -300 0 0 {name=R3
W=0.35
L=160
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2400 -330 0 0 {name=l79 lab=vdd}
C {devices/lab_pin.sym} 2400 -270 0 0 {name=l80 lab=py}
C {devices/lab_pin.sym} 2380 -300 0 0 {name=l81 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2400 -150 0 0 {name=M23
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
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2380 -150 0 0 {name=l82 lab=vbpc}
C {devices/lab_pin.sym} 2420 -120 0 1 {name=l83 lab=vbpc}
C {devices/lab_pin.sym} 2420 -180 0 1 {name=l84 lab=py}
C {devices/lab_pin.sym} 2420 -150 0 1 {name=l85 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2400 0 0 0 {name=M22
L=2
W=2
nf=2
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
C {devices/lab_pin.sym} 2380 0 0 0 {name=l86 lab=nb}
C {devices/lab_pin.sym} 2420 -30 0 1 {name=l87 lab=vbpc}
C {devices/lab_pin.sym} 2420 30 0 1 {name=l88 lab=vss}
C {devices/lab_pin.sym} 2420 0 0 1 {name=l89 lab=vss}

T {vocm divider} 2700 -520 0 0 0.3 0.3 {}
T {Five 107 kOhm units over four of
112 kOhm tap 0.456 of vdd (0.820 V
at 1.8 V) for 1.8 uA. The ratio holds
over corners, so vocm follows vdd.
The tap sits above 4/9 because the
NMOS side of the OTA needs more of
the swing at 1.7 V and 85 C.} 2800 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2750 -400 0 0 {name=R10
W=0.35
L=107
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2750 -430 0 0 {name=l90 lab=vdd}
C {devices/lab_pin.sym} 2750 -370 0 0 {name=l91 lab=d1}
C {devices/lab_pin.sym} 2730 -400 0 0 {name=l92 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2750 -320 0 0 {name=R11
W=0.35
L=107
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2750 -350 0 0 {name=l93 lab=d1}
C {devices/lab_pin.sym} 2750 -290 0 0 {name=l94 lab=d2}
C {devices/lab_pin.sym} 2730 -320 0 0 {name=l95 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2750 -240 0 0 {name=R12
W=0.35
L=107
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2750 -270 0 0 {name=l96 lab=d2}
C {devices/lab_pin.sym} 2750 -210 0 0 {name=l97 lab=d3}
C {devices/lab_pin.sym} 2730 -240 0 0 {name=l98 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2750 -160 0 0 {name=R13
W=0.35
L=107
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2750 -190 0 0 {name=l99 lab=d3}
C {devices/lab_pin.sym} 2750 -130 0 0 {name=l100 lab=d4}
C {devices/lab_pin.sym} 2730 -160 0 0 {name=l101 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2750 -80 0 0 {name=R14
W=0.35
L=107
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2750 -110 0 0 {name=l102 lab=d4}
C {devices/lab_pin.sym} 2750 -50 0 0 {name=l103 lab=vtap}
C {devices/lab_pin.sym} 2730 -80 0 0 {name=l104 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2750 0 0 0 {name=R15
W=0.35
L=112
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2750 -30 0 0 {name=l105 lab=vtap}
C {devices/lab_pin.sym} 2750 30 0 0 {name=l106 lab=d6}
C {devices/lab_pin.sym} 2730 0 0 0 {name=l107 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2750 80 0 0 {name=R16
W=0.35
L=112
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2750 50 0 0 {name=l108 lab=d6}
C {devices/lab_pin.sym} 2750 110 0 0 {name=l109 lab=d7}
C {devices/lab_pin.sym} 2730 80 0 0 {name=l110 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2750 160 0 0 {name=R17
W=0.35
L=112
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2750 130 0 0 {name=l111 lab=d7}
C {devices/lab_pin.sym} 2750 190 0 0 {name=l112 lab=d8}
C {devices/lab_pin.sym} 2730 160 0 0 {name=l113 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2750 240 0 0 {name=R18
W=0.35
L=112
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2750 210 0 0 {name=l114 lab=d8}
C {devices/lab_pin.sym} 2750 270 0 0 {name=l115 lab=vss}
C {devices/lab_pin.sym} 2730 240 0 0 {name=l116 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2900 0 0 0 {name=C1
W=15
L=15
MF=1
model=cap_mim_m3_1
spiceprefix=X}
C {devices/lab_pin.sym} 2900 -30 0 0 {name=l117 lab=vtap}
C {devices/lab_pin.sym} 2900 30 0 0 {name=l118 lab=vss}
T {tap filter,
bottom plate on vss} 2920 40 0 0 0.2 0.2 {}

T {wire estimates} -20 420 0 0 0.3 0.3 {}
T {Gate lines that run the length of the block, and
the outputs up to the block edge.} -20 460 0 0 0.2 0.2 {}
C {devices/capa.sym} 0 600 0 0 {name=cw1
m=1
value=20f}
C {devices/lab_pin.sym} 0 570 0 0 {name=l179 lab=nb}
C {devices/lab_pin.sym} 0 630 0 0 {name=l180 lab=vss}
C {devices/capa.sym} 120 600 0 0 {name=cw2
m=1
value=30f}
C {devices/lab_pin.sym} 120 570 0 0 {name=l181 lab=pb}
C {devices/lab_pin.sym} 120 630 0 0 {name=l182 lab=vss}
C {devices/capa.sym} 240 600 0 0 {name=cw3
m=1
value=10f}
C {devices/lab_pin.sym} 240 570 0 0 {name=l183 lab=vbn}
C {devices/lab_pin.sym} 240 630 0 0 {name=l184 lab=vss}
C {devices/capa.sym} 360 600 0 0 {name=cw4
m=1
value=10f}
C {devices/lab_pin.sym} 360 570 0 0 {name=l185 lab=vbcm}
C {devices/lab_pin.sym} 360 630 0 0 {name=l186 lab=vss}
C {devices/capa.sym} 480 600 0 0 {name=cw5
m=1
value=10f}
C {devices/lab_pin.sym} 480 570 0 0 {name=l187 lab=vbcol}
C {devices/lab_pin.sym} 480 630 0 0 {name=l188 lab=vss}
C {devices/capa.sym} 600 600 0 0 {name=cw6
m=1
value=10f}
C {devices/lab_pin.sym} 600 570 0 0 {name=l189 lab=vbnc}
C {devices/lab_pin.sym} 600 630 0 0 {name=l190 lab=vss}
C {devices/capa.sym} 720 600 0 0 {name=cw7
m=1
value=10f}
C {devices/lab_pin.sym} 720 570 0 0 {name=l191 lab=vbp}
C {devices/lab_pin.sym} 720 630 0 0 {name=l192 lab=vss}
C {devices/capa.sym} 840 600 0 0 {name=cw8
m=1
value=10f}
C {devices/lab_pin.sym} 840 570 0 0 {name=l193 lab=vbpc}
C {devices/lab_pin.sym} 840 630 0 0 {name=l194 lab=vss}

T {line filters} 1080 780 0 0 0.3 0.3 {}
T {Low-pass filters between the output diodes and the lines that
reach the column. Without them the diodes' noise, copied 14 times
by the OTA tail and 15 times by colload, is the largest part of
the read noise. vbcm, vbnc and vbpc are left bare, because each adds
under 6 uV. vocm is left bare, because it has to recover within 50 ns.} 1080 820 0 0 0.2 0.2 {}
T {vbn: 250 kOhm and 0.13 pF plus the sink
gates, a corner near 1.4 MHz. The OTA sinks
settle within 0.5 us of the supply ramp.} 1080 1120 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1100 1000 0 0 {name=R4
W=0.35
L=250
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1100 970 0 0 {name=l201 lab=vbn_diode}
C {devices/lab_pin.sym} 1100 1030 0 0 {name=l202 lab=vbn}
C {devices/lab_pin.sym} 1080 1000 0 0 {name=l203 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1250 1000 0 0 {name=C6
W=8
L=8
MF=1
model=cap_mim_m3_1
spiceprefix=X}
C {devices/lab_pin.sym} 1250 970 0 0 {name=l204 lab=vbn}
C {devices/lab_pin.sym} 1250 1030 0 0 {name=l205 lab=vss}
T {vbcol: M51 is a 9 MOhm MOS resistor on 1.2 pF plus
the colload gate, about 20 us. At 1 kOhm a um of
res_high_po that would be 9 mm of poly. M50 is its
replica, 1 uA at the same Vgs, so M51 sits in weak
inversion at the same point over corners and its
resistance follows Vt over that current. M51 carries no
DC current and adds no 1/f noise. Its noise falls as
1/(R C^2) above the corner, so most of the MIM
goes here. The column load settles within about 80 us
of power-up. Each column swing couples onto vbcol
through colload's overlap (0.9 % with the earlier
48 um load), for the whole line. That trims the
follower's gain slightly, linearly, and the column
swing that CDS measures already includes it.} 1580 1120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 850 0 0 {name=M49
L=2
W=2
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
C {devices/lab_pin.sym} 1580 850 0 0 {name=l206 lab=pb}
C {devices/lab_pin.sym} 1620 880 0 1 {name=l207 lab=vbcol_gate}
C {devices/lab_pin.sym} 1620 820 0 1 {name=l208 lab=vdd}
C {devices/lab_pin.sym} 1620 850 0 1 {name=l209 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 1000 0 0 {name=M50
L=1
W=16
nf=4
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
C {devices/lab_pin.sym} 1580 1000 0 0 {name=l210 lab=vbcol_gate}
C {devices/lab_pin.sym} 1620 970 0 1 {name=l211 lab=vbcol_gate}
C {devices/lab_pin.sym} 1620 1030 0 1 {name=l212 lab=vbcol_diode}
C {devices/lab_pin.sym} 1620 1000 0 1 {name=l213 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1850 1000 0 0 {name=M51
L=10
W=0.42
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
C {devices/lab_pin.sym} 1830 1000 0 0 {name=l214 lab=vbcol_gate}
C {devices/lab_pin.sym} 1870 970 0 1 {name=l215 lab=vbcol}
C {devices/lab_pin.sym} 1870 1030 0 1 {name=l216 lab=vbcol_diode}
C {devices/lab_pin.sym} 1870 1000 0 1 {name=l217 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 1000 0 0 {name=C7
W=24
L=24
MF=1
model=cap_mim_m3_1
spiceprefix=X}
C {devices/lab_pin.sym} 2000 970 0 0 {name=l218 lab=vbcol}
C {devices/lab_pin.sym} 2000 1030 0 0 {name=l219 lab=vss}
T {vbp: 250 kOhm and 0.13 pF plus the tail and
load gates, about 0.25 us. The OTA tail follows
this line, so its corner is kept high enough
for the tail to settle within 1 us of the end
of the supply ramp. C8's bottom plate is on vdd,
because the line has to follow the supply.} 2130 1120 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2150 1000 0 0 {name=R5
W=0.35
L=125
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2150 970 0 0 {name=l220 lab=vbp_diode}
C {devices/lab_pin.sym} 2150 1030 0 0 {name=l221 lab=vbp}
C {devices/lab_pin.sym} 2130 1000 0 0 {name=l222 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2300 1000 0 0 {name=C8
W=8
L=8
MF=1
model=cap_mim_m3_1
spiceprefix=X}
C {devices/lab_pin.sym} 2300 970 0 0 {name=l223 lab=vbp}
C {devices/lab_pin.sym} 2300 1030 0 0 {name=l224 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2400 850 0 0 {name=M52
L=0.15
W=0.42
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
C {devices/lab_pin.sym} 2380 850 0 0 {name=l900 lab=rst_n}
C {devices/lab_pin.sym} 2420 820 0 1 {name=l901 lab=vdd}
C {devices/lab_pin.sym} 2420 880 0 1 {name=l902 lab=vbcol_fast}
C {devices/lab_pin.sym} 2420 850 0 1 {name=l903 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2400 1000 0 0 {name=M53
L=0.15
W=0.42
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
C {devices/lab_pin.sym} 2380 1000 0 0 {name=l904 lab=rst_n}
C {devices/lab_pin.sym} 2420 970 0 1 {name=l905 lab=vbcol_fast}
C {devices/lab_pin.sym} 2420 1030 0 1 {name=l906 lab=vss}
C {devices/lab_pin.sym} 2420 1000 0 1 {name=l907 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2600 1000 0 0 {name=M54
L=0.15
W=0.42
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
C {devices/lab_pin.sym} 2580 1000 0 0 {name=l908 lab=vbcol_fast}
C {devices/lab_pin.sym} 2620 970 0 1 {name=l909 lab=vbcol}
C {devices/lab_pin.sym} 2620 1030 0 1 {name=l910 lab=vbcol_diode}
C {devices/lab_pin.sym} 2620 1000 0 1 {name=l911 lab=vss}
T {vbcol fast start: while rst_n is low, M54
shorts M51, so C7 follows the diode as the bias
starts. Through M51 alone vbcol was 37 mV short
of the diode at the third line after an unpowered
start (rst_n 5 us after the supply) and the load
current grew from line to line. M52 and M53 are
a minimum inverter from rst_n. M54 is minimum
size, so its charge on opening is small against
C7. The column's lift after the release kicks
vbcol a few mV above the diode through colload,
and it drifts back through M51 over some tens of
us, against 37 mV below it without the switch.} 2400 1120 0 0 0.2 0.2 {}
