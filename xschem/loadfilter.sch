v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {column load gate filter} -120 -200 0 0 0.4 0.4 {}
T {One for each column load in the slice, off
the shared vbcol line. A full-scale column step
kicks the load's gate through its drain
overlap; on one shared node that kick moved
every other column by about 1.2 mV within the
line. Behind 1 MOhm and its own MIM the kick
stays on its own column, and the gate node has
the capacitance it has in a single column.} -120 -160 0 0 0.2 0.2 {}
C {devices/ipin.sym} -100 200 0 0 {name=p1 lab=vbcol}
C {devices/opin.sym} -100 230 0 0 {name=p2 lab=gate}
C {devices/iopin.sym} -100 260 0 0 {name=p3 lab=vss}
T {about 1 MOhm of res_high_po,
0.35 x 1000 um} 100 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 100 0 0 0 {name=R1
W=0.35
L=1000
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 100 -30 0 0 {name=l1 lab=gate}
C {devices/lab_pin.sym} 100 30 0 0 {name=l2 lab=vbcol}
C {devices/lab_pin.sym} 80 0 0 0 {name=l3 lab=vss}
T {24 x 24 um MIM, as the bias cell's vbcol
capacitor.} 300 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 0 0 0 {name=C1
W=24
L=24
MF=1
model=cap_mim_m3_1
spiceprefix=X}
C {devices/lab_pin.sym} 300 -30 0 0 {name=l4 lab=gate}
C {devices/lab_pin.sym} 300 30 0 0 {name=l5 lab=vss}
