pulse: shaped pulses of 700 to 4,400 e from the sensor model
.include $ROOT/benches/fixture.inc
.include $ROOT/benches/pixel.inc
.include $ROOT/benches/counting.inc
.include $ROOT/benches/release.inc

* fixed charges, 5 us apart from 8 us: 700, 1,400, 2,220, 3,000 and 4,400 e
i700 vss in pulse(0 {700*q_e/10n} 8u 0.1n 0.1n 9.9n 1)
i1400 vss in pulse(0 {1400*q_e/10n} 13u 0.1n 0.1n 9.9n 1)
i2220 vss in pulse(0 {2220*q_e/10n} 18u 0.1n 0.1n 9.9n 1)
i3000 vss in pulse(0 {3000*q_e/10n} 23u 0.1n 0.1n 9.9n 1)
i4400 vss in pulse(0 {4400*q_e/10n} 28u 0.1n 0.1n 9.9n 1)

.control
set wr_singlescale
set wr_vecnames
save shaped
tran 2n 33u 0 10n
wrdata pulse.txt v(shaped)
.endc
.end
