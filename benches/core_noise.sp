core_noise: output noise at shaped with the preamplifier and shaper core extracted
* the blocks around the core stay schematics here; the core comes from its layout
.include $ROOT/analog/bias.sp
.include $ROOT/analog/blr.sp
.include $ROOT/analog/comparator.sp
.include $ROOT/analog/trim_dac.sp
.include $ROOT/analog/trim_unit.sp
.include $ROOT/benches/noise.inc
.end
