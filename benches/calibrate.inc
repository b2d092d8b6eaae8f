* the logic co-simulated, a first wake and the threshold calibration shared by the count benches:
* supplies ramped in 1 us, reset to 2 us, pd low at 3 us with the clock stopped once the restorer is released (the chain runs
* but is not armed), then 1,400 e and 3,000 e pulses at 15 and 18 us whose peak levels, tracked
* before and held after, become vthl and vthh at 21 us (a bench instrument, not part of the macro).
* Each bench drives pd from 21 us on, chains its own clock on clk_wake and adds its charges.
.include $ROOT/benches/pixel_logic.inc
.include $ROOT/benches/ramp.inc

xlogic vddd vss clk rst_n pd read sin hit_l hit_h
+ pd_analog fe_reset preset csa_reset sout armed
+ c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 pixel_logic

vrst rst_src 0 pwl(0 0 2u 0 2.001u {vdd})
rrst rst_src rst_n 1k
vclk_wake clk_wake 0 pulse(0 {vdd} 2.95u 1n 1n 49n 100n 64)
vsin sin_src 0 0
rsin sin_src sin 1k

bpk1 0 pk1 i = time < 14.9u ? 1m*(v(shaped)-v(pk1)) : (time < 16.5u ? 1m*max(v(shaped)-v(pk1), 0) : 0)
cpk1 pk1 0 1p
bpk2 0 pk2 i = time < 17.9u ? 1m*(v(shaped)-v(pk2)) : (time < 19.5u ? 1m*max(v(shaped)-v(pk2), 0) : 0)
cpk2 pk2 0 1p
bthl vthl_src 0 v = time < 21u ? {vbl_v + 0.4} : v(pk1)
rthl vthl_src vthl 10k
bthh vthh_src 0 v = time < 21u ? {vbl_v + 0.45} : v(pk2)
rthh vthh_src vthh 10k

ical1 vss in pulse(0 {1400*q_e/10n} 15u 0.1n 0.1n 9.9n 1)
ical2 vss in pulse(0 {3000*q_e/10n} 18u 0.1n 0.1n 9.9n 1)
