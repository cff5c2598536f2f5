* The whole column with its bench: sequencer, clock, photodiode, column wire, reference and
* ADC capacitors. The deck adds the row start (vrow), gain (vgain) and light (vlight) sources.
.include $ROOT/spice/colamp.spice
.include $ROOT/spice/dartcol.spice
.include $ROOT/benches/lib/sequencer.spice
.include $ROOT/benches/lib/ppd.spice
.include $ROOT/benches/lib/colwire.spice

* ngspice puts gmin (1e-12 S by default) across every junction. On floating diffusion that is
* 3 pA at tt, some 500 times the kit's own junction leakage there, and it pulls the settled
* output down by about 1 mV/us. 1e-15 S leaves the junction model's real leakage in charge.
.options gmin=1e-15

vsupply vdd_source 0 {vdd}

* Zero unless a deck alters its waveform to step the supply.
vdisturb vdd vdd_source pwl(0 0 1 0)

* reset and controls through 50 Ohm with 0.5 ns edges
vrstn rstn_source 0 pwl(0 0 50n 0 50.5n {vdd})
rrstn rstn_source rstn 50
rrow row_source row 50
rgain gain_source gain4 50
xsequencer rstn row gain4 rs rst tx shr cfr gsel shs cm1 cm2 vdd 0 seqdrv

* The operating point is solved as the column sits after a long idle, the moment before the
* sequencer's reset raises rst: rs, shr and cfr high, floating diffusion at VDD, and the reset
* driver low with its boot capacitor charged, the row-select driver's output and boot node at its
* boosted level. The bridges start from 0 and reach the idle state
* within 5 ns, too short to move the column far. Solved with every phase at 0, the column
* would start at ground, and its lift would kick the load's gate filter by about 37 mV, which
* drifts back with a time constant of some 9 us through every line of the bench; solved with
* rst high, the driver would hold a boost from an empty boot capacitor through the whole idle
* time. The benches count the sequencer's edges from 100 ns on, after that start.
.ic v(rs)={vdd} v(shr)={vdd} v(cfr)={vdd} v(xcolumn.fd)={vdd}
+ v(xcolumn.rs_line)={1.2 * vdd} v(xcolumn.xrsdrv.boot)={1.2 * vdd}

xcolumn vdd 0 pd vref rs rst tx shr cfr gsel shs cm1 cm2 outp outn col rstn dartcol
xwire col 0 colwire
xphotodiode pd 0 light ppd

* reference from the bench through 1 kOhm
vref vref_source 0 0.75
rref vref_source vref 1k

* ADC sampling capacitors, 0.5 pF each
xadcp outp 0 sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
xadcn outn 0 sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
