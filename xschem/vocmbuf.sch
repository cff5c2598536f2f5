v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {vocm buffer} 2900 -620 0 0 0.4 0.4 {}
T {Drives vocm from the divider tap in the bias cell. pb and nb are
the bias core's gate lines, so every current here is whole
fingers of the core's 1 uA. vr (loop amplifier
output) and vrb (battery centre) are one net in
use: the parent ties them, and they are two pins
only so the margin bench can open the loop there.} 2900 -570 0 0 0.2 0.2 {}
C {devices/iopin.sym} 2900 -480 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} 2900 -450 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} 2900 -420 0 0 {name=p3 lab=vtap}
C {devices/ipin.sym} 2900 -390 0 0 {name=p4 lab=pb}
C {devices/ipin.sym} 2900 -360 0 0 {name=p5 lab=nb}
C {devices/opin.sym} 2900 -330 0 0 {name=p6 lab=vocm}
C {devices/iopin.sym} 2900 -300 0 0 {name=p7 lab=vr}
C {devices/iopin.sym} 2900 -270 0 0 {name=p8 lab=vrb}
T {vocm loop amplifier} 3050 -420 0 0 0.3 0.3 {}
T {1 uA, lvt pair in its own well. The
loop holds the replica output vq on the
tap, so CLM in the output pair leaves
no offset. M43, M44 are long and narrow
so a1 sits near vr and the pair sees
equal drain voltages. C3 makes vr the
dominant pole of the loop.} 3050 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3200 -300 0 0 {name=M42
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
C {devices/lab_pin.sym} 3180 -300 0 0 {name=l119 lab=pb}
C {devices/lab_pin.sym} 3220 -270 0 1 {name=l120 lab=ta}
C {devices/lab_pin.sym} 3220 -330 0 1 {name=l121 lab=vdd}
C {devices/lab_pin.sym} 3220 -300 0 1 {name=l122 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3100 -150 0 0 {name=M40
L=1
W=4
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
C {devices/lab_pin.sym} 3080 -150 0 0 {name=l123 lab=vtap}
C {devices/lab_pin.sym} 3120 -120 0 1 {name=l124 lab=a1}
C {devices/lab_pin.sym} 3120 -180 0 1 {name=l125 lab=ta}
C {devices/lab_pin.sym} 3120 -150 0 1 {name=l126 lab=ta}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3350 -150 0 0 {name=M41
L=1
W=4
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
C {devices/lab_pin.sym} 3330 -150 0 0 {name=l127 lab=vq}
C {devices/lab_pin.sym} 3370 -120 0 1 {name=l128 lab=vr}
C {devices/lab_pin.sym} 3370 -180 0 1 {name=l129 lab=ta}
C {devices/lab_pin.sym} 3370 -150 0 1 {name=l130 lab=ta}
C {sky130_fd_pr/nfet_01v8.sym} 3100 0 0 0 {name=M43
L=3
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
C {devices/lab_pin.sym} 3080 0 0 0 {name=l131 lab=a1}
C {devices/lab_pin.sym} 3120 -30 0 1 {name=l132 lab=a1}
C {devices/lab_pin.sym} 3120 30 0 1 {name=l133 lab=vss}
C {devices/lab_pin.sym} 3120 0 0 1 {name=l134 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3350 0 0 0 {name=M44
L=3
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
C {devices/lab_pin.sym} 3330 0 0 0 {name=l135 lab=a1}
C {devices/lab_pin.sym} 3370 -30 0 1 {name=l136 lab=vr}
C {devices/lab_pin.sym} 3370 30 0 1 {name=l137 lab=vss}
C {devices/lab_pin.sym} 3370 0 0 1 {name=l138 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3500 0 0 0 {name=C3
W=30
L=30
MF=1
model=cap_mim_m3_1
spiceprefix=X}
C {devices/lab_pin.sym} 3500 -30 0 0 {name=l139 lab=vr}
C {devices/lab_pin.sym} 3500 30 0 0 {name=l140 lab=vss}

T {vocm class-AB follower} 3680 -420 0 0 0.3 0.3 {}
T {M30 and M31 put a 1 uA battery between gn and gp, centred on vrb.
M32 and M33 copy it six times (8 uA at tt) and can source or sink
far more when a precharged Cf lands on vocm. M34 and M35 are a
one-unit replica at the same drain voltages, which the loop senses.
C4 and C5 hold gn and gp against the gate coupling of M32 and M33
during a kick. C2 is kept small because vocm recovers faster with
less of its own capacitance.} 3700 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3700 -300 0 0 {name=M18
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
C {devices/lab_pin.sym} 3680 -300 0 0 {name=l141 lab=pb}
C {devices/lab_pin.sym} 3720 -270 0 1 {name=l142 lab=gn}
C {devices/lab_pin.sym} 3720 -330 0 1 {name=l143 lab=vdd}
C {devices/lab_pin.sym} 3720 -300 0 1 {name=l144 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3700 -150 0 0 {name=M30
L=0.5
W=8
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
C {devices/lab_pin.sym} 3680 -150 0 0 {name=l145 lab=gn}
C {devices/lab_pin.sym} 3720 -180 0 1 {name=l146 lab=gn}
C {devices/lab_pin.sym} 3720 -120 0 1 {name=l147 lab=vrb}
C {devices/lab_pin.sym} 3720 -150 0 1 {name=l148 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3700 0 0 0 {name=M31
L=0.5
W=16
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
C {devices/lab_pin.sym} 3680 0 0 0 {name=l149 lab=gp}
C {devices/lab_pin.sym} 3720 30 0 1 {name=l150 lab=gp}
C {devices/lab_pin.sym} 3720 -30 0 1 {name=l151 lab=vrb}
C {devices/lab_pin.sym} 3720 0 0 1 {name=l152 lab=vrb}
C {sky130_fd_pr/nfet_01v8.sym} 3700 150 0 0 {name=M24
L=2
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
C {devices/lab_pin.sym} 3680 150 0 0 {name=l153 lab=nb}
C {devices/lab_pin.sym} 3720 120 0 1 {name=l154 lab=gp}
C {devices/lab_pin.sym} 3720 180 0 1 {name=l155 lab=vss}
C {devices/lab_pin.sym} 3720 150 0 1 {name=l156 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3900 -150 0 0 {name=C4
W=22
L=22
MF=1
model=cap_mim_m3_1
spiceprefix=X}
C {devices/lab_pin.sym} 3900 -180 0 0 {name=l157 lab=gn}
C {devices/lab_pin.sym} 3900 -120 0 0 {name=l158 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3900 50 0 0 {name=C5
W=22
L=22
MF=1
model=cap_mim_m3_1
spiceprefix=X}
C {devices/lab_pin.sym} 3900 20 0 0 {name=l159 lab=gp}
C {devices/lab_pin.sym} 3900 80 0 0 {name=l160 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 4100 -150 0 0 {name=M32
L=0.5
W=48
nf=6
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
C {devices/lab_pin.sym} 4080 -150 0 0 {name=l161 lab=gn}
C {devices/lab_pin.sym} 4120 -180 0 1 {name=l162 lab=vdd}
C {devices/lab_pin.sym} 4120 -120 0 1 {name=l163 lab=vocm}
C {devices/lab_pin.sym} 4120 -150 0 1 {name=l164 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4100 0 0 0 {name=M33
L=0.5
W=96
nf=6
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
C {devices/lab_pin.sym} 4080 0 0 0 {name=l165 lab=gp}
C {devices/lab_pin.sym} 4120 30 0 1 {name=l166 lab=vss}
C {devices/lab_pin.sym} 4120 -30 0 1 {name=l167 lab=vocm}
C {devices/lab_pin.sym} 4120 0 0 1 {name=l168 lab=vocm}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4300 0 0 0 {name=C2
W=10
L=10
MF=1
model=cap_mim_m3_1
spiceprefix=X}
C {devices/lab_pin.sym} 4300 -30 0 0 {name=l169 lab=vocm}
C {devices/lab_pin.sym} 4300 30 0 0 {name=l170 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 4500 -150 0 0 {name=M34
L=0.5
W=8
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
C {devices/lab_pin.sym} 4480 -150 0 0 {name=l171 lab=gn}
C {devices/lab_pin.sym} 4520 -180 0 1 {name=l172 lab=vdd}
C {devices/lab_pin.sym} 4520 -120 0 1 {name=l173 lab=vq}
C {devices/lab_pin.sym} 4520 -150 0 1 {name=l174 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4500 0 0 0 {name=M35
L=0.5
W=16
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
C {devices/lab_pin.sym} 4480 0 0 0 {name=l175 lab=gp}
C {devices/lab_pin.sym} 4520 30 0 1 {name=l176 lab=vss}
C {devices/lab_pin.sym} 4520 -30 0 1 {name=l177 lab=vq}
C {devices/lab_pin.sym} 4520 0 0 1 {name=l178 lab=vq}

T {wire estimates} 3030 500 0 0 0.3 0.3 {}
C {devices/capa.sym} 3050 600 0 0 {name=cw9
m=1
value=20f}
C {devices/lab_pin.sym} 3050 570 0 0 {name=l195 lab=vocm}
C {devices/lab_pin.sym} 3050 630 0 0 {name=l196 lab=vss}
C {devices/capa.sym} 3170 600 0 0 {name=cw10
m=1
value=10f}
C {devices/lab_pin.sym} 3170 570 0 0 {name=l197 lab=gn}
C {devices/lab_pin.sym} 3170 630 0 0 {name=l198 lab=vss}
C {devices/capa.sym} 3290 600 0 0 {name=cw11
m=1
value=10f}
C {devices/lab_pin.sym} 3290 570 0 0 {name=l199 lab=gp}
C {devices/lab_pin.sym} 3290 630 0 0 {name=l200 lab=vss}
