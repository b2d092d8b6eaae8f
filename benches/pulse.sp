pulse: shaped pulses of 700 to 4,400 e from the sensor model, and the calibration step on inj
.include $ROOT/benches/fixture.inc
.include $ROOT/benches/pixel.inc
.include $ROOT/benches/counting.inc
.include $ROOT/benches/release.inc
.param inj_step=0.178 inj_t=28u

* 1,400 e and 3,000 e first: their peaks, tracked and held, become vthl and vthh from 15.5 us,
* so that the restorer holds on real thresholds (a bench instrument, as in calibrate.inc)
i1400 vss in pulse(0 {1400*q_e/10n} 8u 0.1n 0.1n 9.9n 1)
i3000 vss in pulse(0 {3000*q_e/10n} 12u 0.1n 0.1n 9.9n 1)
bpk1 0 pk1 i = time < 7.9u ? 1m*(v(shaped)-v(pk1)) : (time < 9.5u ? 1m*max(v(shaped)-v(pk1), 0) : 0)
cpk1 pk1 0 1p
bpk2 0 pk2 i = time < 11.9u ? 1m*(v(shaped)-v(pk2)) : (time < 13.5u ? 1m*max(v(shaped)-v(pk2), 0) : 0)
cpk2 pk2 0 1p
bthl vthl_src 0 v = time < 15.5u ? {vthl_v} : v(pk1)
bthh vthh_src 0 v = time < 15.5u ? {vthh_v} : v(pk2)

* then 700, 2,220 and 4,400 e, 4 us apart
i700 vss in pulse(0 {700*q_e/10n} 16u 0.1n 0.1n 9.9n 1)
i2220 vss in pulse(0 {2220*q_e/10n} 20u 0.1n 0.1n 9.9n 1)
i4400 vss in pulse(0 {4400*q_e/10n} 24u 0.1n 0.1n 9.9n 1)

* calibration: the 178 mv step on inj at 28 us, then at 32 us a current pulse of the charge that
* the step puts into in through the drawn cinj at this corner, from a copy of the core whose in is
* held and whose other ports are grounded; a copy of the bare cinj device gives the charge of the
* device alone (the copies and their integrators are instruments)
vqs qstep 0 pwl(0 0 1u 0 1.002u {inj_step})
xcq 0 0 0 0 0 0 0 0 qin 0 qstep 0 0 0 0 0 0 0 0 0 0 0 core
vqm qin 0 0
bqi 0 qint i = i(vqm)
cqi qint 0 1
xcm qcap qstep cap_cmim w=1.15u l=1.15u
vqc qcap 0 0
bqm 0 qmim i = i(vqc)
cqm qmim 0 1
vqg qgate 0 pulse(0 1 32u 0.1n 0.1n 9.9n 1)
bcal vss in i = v(qint) / 10n * v(qgate)

.control
set wr_singlescale
set wr_vecnames
save shaped qint qmim
tran 2n 36u 0 10n
wrdata pulse.txt v(shaped) v(qint) v(qmim)
.endc
.end
