power: mean power from every supply while counting 2,220 e pulses 3 us apart
.include $ROOT/benches/fixture.inc
.include $ROOT/benches/pixel.inc
.include $ROOT/benches/counting.inc
.include $ROOT/benches/thresholds.inc
.include $ROOT/benches/release.inc

ipulses vss in pulse(0 {2220*q_e/10n} 8u 0.1n 0.1n 9.9n 3u 10)

.control
set wr_singlescale
set wr_vecnames
save i(vdda) i(vddd) vdda vddd
tran 2n 38u 0 10n
wrdata power.txt i(vdda) i(vddd) v(vdda) v(vddd)
.endc
.end
