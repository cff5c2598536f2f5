* Dartcol model comparison: the whole column at 8 light levels at gain 4
.param gain4_on=1 light_scale=1
.include $ROOT/benches/model/compare_lines.spice
.end
