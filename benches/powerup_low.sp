* Dartcol first line after an unpowered start, vcmfb starting at 0 V
.param vcmfb_start=0 ramp=10u
.include $ROOT/benches/lib/powerup.spice
.end
