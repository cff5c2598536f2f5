v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {4T pixel, 4.9 um pitch (512 rows on a 2.5 mm column)} -120 -300 0 0 0.4 0.4 {}
T {Gate areas: TX 0.40, RST 0.06, SF 0.23, RS 0.23 and the FD
capacitor 1.00 um2. With contacts and spacing the devices take
about 6 um2 of the 24 um2 cell, which leaves the photodiode
about 14 um2.} -120 -240 0 0 0.25 0.25 {}
T {transfer gate, L = 0.5 to cut DIBL, so the
empty well ends at the same level after a
bright line as after a dark one. Its source is
drawn at minimum, 0.29 um past the gate, and
that junction is the only capacitance on pd:
the photodiode model adds none.} -120 90 0 0 0.2 0.2 {}
T {reset, gate driven about 0.9 V above
VDD, so FD resets hard to VDD} 140 90 0 0 0.2 0.2 {}
T {source follower 1.5 / 0.15. FD follows the
column through its gate-source capacitance by
k = Cgs / C_FD, about 0.1 here, so the column
sees nearly the whole gm.} 400 90 0 0 0.2 0.2 {}
T {row select 1.5 / 0.15, gate boosted about
0.35 V above VDD so the follower, not row select,
sets the column near a VDD reset. The 511
unselected copies load the column.} 660 90 0 0 0.2 0.2 {}
T {FD capacitor, nfet gate over an inverted
channel at vss. It brings C_FD to about 13 fF:
the kit's 1 pS junction conductance on each FD
junction (TX drain, RST source) discharges FD by
about 3 pA, and on a smaller FD that creep moves
the settled output by more than 0.2 mV.} 920 90 0 0 0.2 0.2 {}
T {wire estimate} 1180 90 0 0 0.2 0.2 {}
C {devices/ipin.sym} -100 200 0 0 {name=p1 lab=vdd}
C {devices/ipin.sym} -100 230 0 0 {name=p2 lab=vss}
C {devices/iopin.sym} -60 260 0 0 {name=p3 lab=pd}
C {devices/ipin.sym} -100 290 0 0 {name=p4 lab=tx}
C {devices/ipin.sym} -100 320 0 0 {name=p5 lab=rst}
C {devices/ipin.sym} -100 350 0 0 {name=p6 lab=rs}
C {devices/iopin.sym} -60 380 0 0 {name=p7 lab=col}
C {devices/iopin.sym} -60 410 0 0 {name=p8 lab=fd}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1
L=0.5
W=0.8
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
C {devices/lab_pin.sym} -20 0 0 0 {name=l1 lab=tx}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l2 lab=fd}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=pd}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 260 0 0 0 {name=M2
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
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 240 0 0 0 {name=l5 lab=rst}
C {devices/lab_pin.sym} 280 -30 0 1 {name=l6 lab=vdd}
C {devices/lab_pin.sym} 280 30 0 1 {name=l7 lab=fd}
C {devices/lab_pin.sym} 280 0 0 1 {name=l8 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 520 0 0 0 {name=M3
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
C {devices/lab_pin.sym} 500 0 0 0 {name=l9 lab=fd}
C {devices/lab_pin.sym} 540 -30 0 1 {name=l10 lab=vdd}
C {devices/lab_pin.sym} 540 30 0 1 {name=l11 lab=sf}
C {devices/lab_pin.sym} 540 0 0 1 {name=l12 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 780 0 0 0 {name=M4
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
C {devices/lab_pin.sym} 760 0 0 0 {name=l13 lab=rs}
C {devices/lab_pin.sym} 800 -30 0 1 {name=l14 lab=col}
C {devices/lab_pin.sym} 800 30 0 1 {name=l15 lab=sf}
C {devices/lab_pin.sym} 800 0 0 1 {name=l16 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1040 0 0 0 {name=M5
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
C {devices/lab_pin.sym} 1020 0 0 0 {name=l19 lab=fd}
C {devices/lab_pin.sym} 1060 -30 0 1 {name=l20 lab=vss}
C {devices/lab_pin.sym} 1060 30 0 1 {name=l21 lab=vss}
C {devices/lab_pin.sym} 1060 0 0 1 {name=l22 lab=vss}
C {devices/capa.sym} 1200 0 0 0 {name=cwfd value=1f m=1}
C {devices/lab_pin.sym} 1200 -30 0 0 {name=l17 lab=fd}
C {devices/lab_pin.sym} 1200 30 0 0 {name=l18 lab=vss}
