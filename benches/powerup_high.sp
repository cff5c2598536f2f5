* Dartcol first line after an unpowered start, vcmfb starting at the supply
.param vcmfb_start={vdd} ramp=10u
.include $ROOT/benches/lib/powerup.spice
.end
