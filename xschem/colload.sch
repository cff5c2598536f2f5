v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {column current sink} -120 -200 0 0 0.4 0.4 {}
T {W = 60 in 4 um fingers at L = 2 follows the
vbcol diode's finger and density (0.75 uA/um),
so 45 uA at tt. The current sets the column's
settling with the follower's gm. The follower
is short and near velocity saturation, so its
gm grows slowly with current.} 60 -60 0 0 0.2 0.2 {}
C {devices/iopin.sym} -60 200 0 0 {name=p1 lab=col}
C {devices/ipin.sym} -100 230 0 0 {name=p2 lab=vbcol}
C {devices/ipin.sym} -100 260 0 0 {name=p3 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1
L=2
W=60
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
C {devices/lab_pin.sym} -20 0 0 0 {name=l1 lab=vbcol}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l2 lab=col}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=vss}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
