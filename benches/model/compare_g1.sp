* Dartcol model comparison: the whole column at 8 light levels at gain 1
.param gain4_on=0 light_scale=1.5
.include $ROOT/benches/model/compare_lines.spice
.end
