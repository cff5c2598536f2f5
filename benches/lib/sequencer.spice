* Sequencer in Icarus through d_cosim, with its bridges
* The bit order of the d_cosim output is the RTL vector from its top bit down.
.subckt seqdrv rst_n row_start gain4 rs rst tx shr cfr gsel shs cm1 cm2 vdd vss

* 100 MHz clock
* The clock reaches nothing but the sequencer, so it is made on the digital side. As an analog
* source through the adc_bridge, its four breakpoints a period held the column's time step down
* and the runs took about 60 % longer. Its rising edges reach the sequencer 1.27 ns into each
* period, where the analog clock's did.
aclock clock_rate dclk clock
vclock_rate clock_rate 0 0.5
.model clock d_osc(cntl_array=[0 1] freq_array=[100e6 100e6] duty_cycle=0.5 init_phase=134.3
+ rise_delay=0.1n fall_delay=0.1n)

* controls in
ain [rst_n row_start gain4] [drst_n drow dgain4] seq_in
.model seq_in adc_bridge in_low={vdd/2} in_high={vdd/2}

aseq [dclk drst_n drow dgain4] [dcm2 dcm1 dshs dgsel dcfr dshr dtx drst drs] seq_rtl
.model seq_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/sequencer.vvp"]

* phases out
aout [dcm2 dcm1 dshs dgsel dcfr dshr dtx drst drs] [bcm2 bcm1 bshs bgsel bcfr bshr btx brst brs] seq_out
.model seq_out dac_bridge out_low=0 out_high={vdd} t_rise=0.3n t_fall=0.3n

* Each output sees the drive of a small standard cell and its wire, about 1.5 kOhm.
rcm2 bcm2 cm2 1.5k
rcm1 bcm1 cm1 1.5k
rshs bshs shs 1.5k
rgsel bgsel gsel 1.5k
rcfr bcfr cfr 1.5k
rshr bshr shr 1.5k
rtx btx tx 1.5k
rrst brst rst 1.5k
rrs brs rs 1.5k
.ends seqdrv
