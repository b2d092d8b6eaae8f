shift: the baseline met by pulses in trains of 700, 2,220 and 4,400 e, 3 us apart, without noise
.include $ROOT/benches/fixture.inc
.include $ROOT/benches/pixel.inc
.include $ROOT/benches/counting.inc
.include $ROOT/benches/release.inc

* 1,400 e and 3,000 e first: their peaks, tracked and held, become vthl and vthh from 15.5 us,
* so that the restorer holds on real thresholds (a bench instrument, as in calibrate.inc); a low vthl
* before then lets the restorer hold on the calibration pulses too
i1400 vss in pulse(0 {1400*q_e/10n} 8u 0.1n 0.1n 9.9n 1)
i3000 vss in pulse(0 {3000*q_e/10n} 12u 0.1n 0.1n 9.9n 1)
bpk1 0 pk1 i = time < 7.9u ? 1m*(v(shaped)-v(pk1)) : (time < 9.5u ? 1m*max(v(shaped)-v(pk1), 0) : 0)
cpk1 pk1 0 1p
bpk2 0 pk2 i = time < 11.9u ? 1m*(v(shaped)-v(pk2)) : (time < 13.5u ? 1m*max(v(shaped)-v(pk2), 0) : 0)
cpk2 pk2 0 1p
bthl vthl_src 0 v = time < 15.5u ? {vbl_v + 0.02} : v(pk1)
bthh vthh_src 0 v = time < 15.5u ? {vthh_v} : v(pk2)

* quiet from 16 us to 18 us, then 8 pulses each of 700, 2,220 and 4,400 e
i700 vss in pulse(0 {700*q_e/10n} 18u 0.1n 0.1n 9.9n 3u 8)
i2220 vss in pulse(0 {2220*q_e/10n} 42u 0.1n 0.1n 9.9n 3u 8)
i4400 vss in pulse(0 {4400*q_e/10n} 66u 0.1n 0.1n 9.9n 3u 8)

.control
set wr_singlescale
set wr_vecnames
save shaped vbl pk1
tran 2n 90u 0 20n
wrdata shift.txt v(shaped) v(vbl) v(pk1)
.endc
.end
