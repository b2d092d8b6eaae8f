noise: output noise at shaped and the small-signal charge gain, about the wake's operating point
.include $ROOT/benches/noise.inc
.end
