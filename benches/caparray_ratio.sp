Dartcol caparray_ratio: closed-loop gain ratios of the capacitor array at gains 4 and 1

* Eight copies of the array, each with one plate net driven and one summing
* node sensed, so one AC run gives the ratios from the capacitance matrix.
* Every other pin goes to ground through 100 Ohm, and the sensed node goes
* to ground through 100 Ohm and an ammeter. The ratio of two sensed currents
* is the ratio of two capacitances, parasitics included.

.subckt hold node
r node 0 100
.ends

* gain 4, side a: Cin (ia to sa), then Cf1 (fa to sa)
vd1 d1 0 dc 0 ac 1
rd1 d1 ia1 100
vs1 s1 0 0
rs1 sa1 s1 100
x1 sa1 ia1 fa1 ga1 ha1 sb1 ib1 fb1 gb1 hb1 0 caparray
xh1a fa1 hold
xh1b ga1 hold
xh1c ha1 hold
xh1d sb1 hold
xh1e ib1 hold
xh1f fb1 hold
xh1g gb1 hold
xh1h hb1 hold

vd2 d2 0 dc 0 ac 1
rd2 d2 fa2 100
vs2 s2 0 0
rs2 sa2 s2 100
x2 sa2 ia2 fa2 ga2 ha2 sb2 ib2 fb2 gb2 hb2 0 caparray
xh2a ia2 hold
xh2b ga2 hold
xh2c ha2 hold
xh2d sb2 hold
xh2e ib2 hold
xh2f fb2 hold
xh2g gb2 hold
xh2h hb2 hold

* gain 4, side b
vd3 d3 0 dc 0 ac 1
rd3 d3 ib3 100
vs3 s3 0 0
rs3 sb3 s3 100
x3 sa3 ia3 fa3 ga3 ha3 sb3 ib3 fb3 gb3 hb3 0 caparray
xh3a sa3 hold
xh3b ia3 hold
xh3c fa3 hold
xh3d ga3 hold
xh3e ha3 hold
xh3f fb3 hold
xh3g gb3 hold
xh3h hb3 hold

vd4 d4 0 dc 0 ac 1
rd4 d4 fb4 100
vs4 s4 0 0
rs4 sb4 s4 100
x4 sa4 ia4 fa4 ga4 ha4 sb4 ib4 fb4 gb4 hb4 0 caparray
xh4a sa4 hold
xh4b ia4 hold
xh4c fa4 hold
xh4d ga4 hold
xh4e ha4 hold
xh4f ib4 hold
xh4g gb4 hold
xh4h hb4 hold

* gain 1 joins the Cf3 units to Cf1 on both plates, as the gain switches do
vd5 d5 0 dc 0 ac 1
rd5 d5 ia5 100
vs5 s5 0 0
rs5 sa5 s5 100
x5 sa5 ia5 fa5 sa5 fa5 sb5 ib5 fb5 gb5 hb5 0 caparray
xh5a fa5 hold
xh5b sb5 hold
xh5c ib5 hold
xh5d fb5 hold
xh5e gb5 hold
xh5f hb5 hold

vd6 d6 0 dc 0 ac 1
rd6 d6 fa6 100
vs6 s6 0 0
rs6 sa6 s6 100
x6 sa6 ia6 fa6 sa6 fa6 sb6 ib6 fb6 gb6 hb6 0 caparray
xh6a ia6 hold
xh6b sb6 hold
xh6c ib6 hold
xh6d fb6 hold
xh6e gb6 hold
xh6f hb6 hold

vd7 d7 0 dc 0 ac 1
rd7 d7 ib7 100
vs7 s7 0 0
rs7 sb7 s7 100
x7 sa7 ia7 fa7 ga7 ha7 sb7 ib7 fb7 sb7 fb7 0 caparray
xh7a sa7 hold
xh7b ia7 hold
xh7c fa7 hold
xh7d ga7 hold
xh7e ha7 hold
xh7f fb7 hold

vd8 d8 0 dc 0 ac 1
rd8 d8 fb8 100
vs8 s8 0 0
rs8 sb8 s8 100
x8 sa8 ia8 fa8 ga8 ha8 sb8 ib8 fb8 sb8 fb8 0 caparray
xh8a sa8 hold
xh8b ia8 hold
xh8c fa8 hold
xh8d ga8 hold
xh8e ha8 hold
xh8f ib8 hold

.control
set num_threads=1
ac lin 1 1meg 1meg

let g4_a = imag(i(vs1)) / imag(i(vs2))
let g4_b = imag(i(vs3)) / imag(i(vs4))
let g1_a = imag(i(vs5)) / imag(i(vs6))
let g1_b = imag(i(vs7)) / imag(i(vs8))
let cin_a_ff = abs(imag(i(vs1))) / (2 * pi * 1meg) * 1e15
let cf1_a_ff = abs(imag(i(vs2))) / (2 * pi * 1meg) * 1e15

* largest error against the nominal 4 and 1, and between the sides
let e4a = abs(g4_a / 4 - 1)
let e4b = abs(g4_b / 4 - 1)
let e1a = abs(g1_a - 1)
let e1b = abs(g1_b - 1)
let gain_error = 100 * max(max(e4a, e4b), max(e1a, e1b))
let m4 = abs(g4_a / g4_b - 1)
let m1 = abs(g1_a / g1_b - 1)
let side_mismatch = 100 * max(m4, m1)

let ratio4a = real(g4_a)
let ratio4b = real(g4_b)
let ratio1a = real(g1_a)
let ratio1b = real(g1_b)
let error = real(gain_error)
let mismatch = real(side_mismatch)
let cin = real(cin_a_ff)
let cf1 = real(cf1_a_ff)
echo "g4_ratio_a = $&ratio4a"
echo "g4_ratio_b = $&ratio4b"
echo "g1_ratio_a = $&ratio1a"
echo "g1_ratio_b = $&ratio1b"
echo "cin_a_ff = $&cin"
echo "cf1_a_ff = $&cf1"
echo "gain_error_pct = $&error"
echo "side_mismatch_pct = $&mismatch"
.endc

.end
