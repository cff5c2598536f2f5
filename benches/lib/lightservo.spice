* Light servo of the testbench. At take it holds the sample (the difference at its sense
* inputs) and the light scale that made it; at give it sets the scale to the next estimate;
* at shift it keeps that sample and scale as the previous pair. The first estimate is
* scale * target / sample. Once a previous pair is held, the estimate is the secant through
* the two pairs, which is exact for a light response that is a straight line with an offset.
* Separate take, give and shift pulses keep each update from looping on itself.
* Bench-side only: the switches are ideal and the sense has no load.
.subckt lightservo outp outn scale take give shift init
+ target=0.8 start=0.6

* sample and scale held at take. The sense follows the outputs only while take is above 0.3 V,
* below the switch's 0.4 V off level, so it is live whenever sty conducts. At 0 in the operating
* point it leaves the column's solution alone: sensing the outputs there left gmin and source
* stepping failing at ss, 1.7 V, -20 C and the cds benches started from ngspice's transient
* fallback.
bsense sense 0 v = (v(take) > 0.3) ? v(outp, outn) : 0
sty sense y_hold take 0 servo_switch
cyh y_hold 0 1p
* the scale is read through a buffer: switched straight onto csh it would share its charge
* with chold and pull the held scale halfway to the previous one
bscale scale_buf 0 v = v(scale)
sts scale_buf s_hold take 0 servo_switch
csh s_hold 0 1p

* previous pair, and a flag that it is there, copied at shift
bcopy_y y_copy 0 v = v(y_hold)
bcopy_s s_copy 0 v = v(s_hold)
ssy y_copy y_prev shift 0 servo_switch
cyp y_prev 0 1p
sss s_copy s_prev shift 0 servo_switch
csp s_prev 0 1p
vone one 0 1
ssf one have_prev shift 0 servo_switch
cfl have_prev 0 1p

* next estimate: the secant where a previous pair is held and the two samples differ by
* more than 1 % of the target, else the ratio; kept between a quarter and four times the
* present scale
bratio ratio 0 v = v(s_hold) * {target} / max(v(y_hold), {0.1 * target})
bsecant secant 0 v = v(s_hold) + ({target} - v(y_hold)) * (v(s_hold) - v(s_prev))
+ / ((abs(v(y_hold) - v(y_prev)) > {0.01 * target}) ? (v(y_hold) - v(y_prev)) : 1)
bnext next 0 v = min(max(((v(have_prev) > 0.5) && (abs(v(y_hold) - v(y_prev)) > {0.01 * target}))
+ ? v(secant) : v(ratio), 0.25 * v(s_hold)), 4 * v(s_hold))
sgive next scale give 0 servo_switch
chold scale 0 1p

* starting scale and an empty previous pair, loaded while init is high
vstart start_level 0 {start}
sinit_s start_level scale init 0 servo_switch
sinit_f have_prev 0 init 0 servo_switch
sinit_y y_prev 0 init 0 servo_switch
sinit_p s_prev 0 init 0 servo_switch
sinit_h s_hold start_level init 0 servo_switch
sinit_k y_hold 0 init 0 servo_switch

.model servo_switch sw vt=0.5 vh=0.1 ron=100 roff=1e13
.ends lightservo
