* Dartcol model fit: the column amplifier alone at both gains
.include $ROOT/benches/lib/amp_fit.spice

.control
save v(col) v(xamp.otap) v(xamp.otan) v(outp) v(outn) v(shr) v(cfr) v(shs) v(gsel)
tran 0.2n 7.6u 0 0.2n
linearize v(col) v(xamp.otap) v(xamp.otan) v(outp) v(outn) v(shr) v(cfr) v(shs) v(gsel)
wrdata fit.dat v(col) v(xamp.otap) v(xamp.otan) v(outp) v(outn) v(shr) v(cfr) v(shs) v(gsel)
.endc
.end
