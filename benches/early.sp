early: a pulse 8 us into the wake must leave the baseline right for the first pulses counted
.include $ROOT/benches/fixture.inc
.include $ROOT/benches/pixel.inc
.include $ROOT/benches/calibrate.inc

* power-down at 21 us, wake at 25 us (charge amplifier released at 31 us, armed at 37.8 us,
* counting from 38.6 us)
vpd pd_src 0 pwl(0 {vdd} 3u {vdd} 3.001u 0 21u 0 21.001u {vdd} 25u {vdd} 25.001u 0)
rpd pd_src pd 1k
vclk2 clk_src clk_wake pulse(0 {vdd} 24.95u 1n 1n 49n 100n 140)
rclk clk_src clk 1k
vread read_src 0 0
rread read_src read 1k

* 2,220 e at 33 us, while the restorer still settles the release, then 4 pulses of 2,220 e
* from 0.1 us after counting opens, 3 us apart
iearly vss in pulse(0 {2220*q_e/10n} 33u 0.1n 0.1n 9.9n 1)
iwin vss in pulse(0 {2220*q_e/10n} 38.7u 0.1n 0.1n 9.9n 3u 4)

.control
set wr_singlescale
set wr_vecnames
save shaped vbl c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11
tran 10n 51u 0 200n
wrdata early.txt v(shaped) v(vbl)
+ v(c0) v(c1) v(c2) v(c3) v(c4) v(c5) v(c6) v(c7) v(c8) v(c9) v(c10) v(c11)
.endc
.end
