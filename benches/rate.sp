rate: trains of 700, 2,220 and 4,400 e pulses 3 us apart, with input noise, after a wake
.include $ROOT/benches/fixture.inc
.include $ROOT/benches/pixel.inc
.include $ROOT/benches/calibrate.inc

* power-down at 21 us, wake at 25 us (counting from 38.6 us)
vpd pd_src 0 pwl(0 {vdd} 3u {vdd} 3.001u 0 21u 0 21.001u {vdd} 25u {vdd} 25.001u 0)
rpd pd_src pd 1k
vclk2 clk_src clk_wake pulse(0 {vdd} 24.95u 1n 1n 49n 100n 140)
rclk clk_src clk 1k
vread read_src 0 0
rread read_src read 1k

* input noise from 39 us: a seeded white current of 0.36 na per 50 ns sample, 1.3e-26 a2/hz up
* to well past the shaping band, about 140 e at shaped as in the noise bench; the post prints
* what it gives (bench instrument). the shift bench measures the same trains without noise
vnz nz 0 trrandom(2 50n 39u 1 0)
bnz vss in i = 0.36n * v(nz)


* quiet from 39 us to 45 us, then 8 pulses each of 700, 2,220 and 4,400 e
i700 vss in pulse(0 {700*q_e/10n} 45u 0.1n 0.1n 9.9n 3u 8)
i2220 vss in pulse(0 {2220*q_e/10n} 69u 0.1n 0.1n 9.9n 3u 8)
i4400 vss in pulse(0 {4400*q_e/10n} 93u 0.1n 0.1n 9.9n 3u 8)

.control
set wr_singlescale
set wr_vecnames
save shaped vbl vthl c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11
tran 10n 117u 0 50n
wrdata rate.txt v(shaped) v(vbl) v(vthl)
+ v(c0) v(c1) v(c2) v(c3) v(c4) v(c5) v(c6) v(c7) v(c8) v(c9) v(c10) v(c11)
.endc
.end
