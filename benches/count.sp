count: the whole channel counts the window, with the logic co-simulated
.include $ROOT/benches/fixture.inc
.include $ROOT/benches/pixel.inc
.include $ROOT/benches/calibrate.inc

* power-down at 21 us, wake at 25 us (armed at 37.8 us, counting from 38.6 us), series from 39 us,
* power-down 100 ns after the last 4,400 e pulse, serial read from 86.5 us; two more wakes from
* 89 us (armed at 101.8 us) and 105 us (armed at 117.8 us) for the pulses just before arming
vpd pd_src 0 pwl(0 {vdd} 3u {vdd} 3.001u 0 21u 0 21.001u {vdd} 25u {vdd} 25.001u 0 84.1u 0 84.101u {vdd}
+ 89u {vdd} 89.001u 0 104u 0 104.001u {vdd} 105u {vdd} 105.001u 0)
rpd pd_src pd 1k
vclk2 clk_b clk_wake pulse(0 {vdd} 24.95u 1n 1n 49n 100n 140)
vclk3 clk_c clk_b pulse(0 {vdd} 86.6u 1n 1n 49n 100n 12)
vclk4 clk_d clk_c pulse(0 {vdd} 88.95u 1n 1n 49n 100n 140)
vclk5 clk_src clk_d pulse(0 {vdd} 104.95u 1n 1n 49n 100n 140)
rclk clk_src clk 1k
vread read_src 0 pwl(0 0 86.5u 0 86.501u {vdd} 88u {vdd} 88.001u 0)
rread read_src read 1k

* one pulse 0.3 us before arming, 8 in the window, 4 below, 4 above; then, in their own wakes,
* 2,220 e 50 ns before arming and 1,500 e 50 ns before arming, which crosses vthl near its peak
iwake vss in pulse(0 {2220*q_e/10n} 37.5u 0.1n 0.1n 9.9n 1)
iwin vss in pulse(0 {2220*q_e/10n} 39u 0.1n 0.1n 9.9n 3u 8)
ibelow vss in pulse(0 {700*q_e/10n} 63u 0.1n 0.1n 9.9n 3u 4)
iabove vss in pulse(0 {4400*q_e/10n} 75u 0.1n 0.1n 9.9n 3u 4)
ilate vss in pulse(0 {2220*q_e/10n} 101.75u 0.1n 0.1n 9.9n 1)
inear vss in pulse(0 {1500*q_e/10n} 117.75u 0.1n 0.1n 9.9n 1)

.control
set wr_singlescale
set wr_vecnames
save shaped vthl vthh hit_l clk sout c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11
tran 10n 120u 0 200n
wrdata count.txt v(shaped) v(vthl) v(vthh) v(hit_l) v(clk) v(sout)
+ v(c0) v(c1) v(c2) v(c3) v(c4) v(c5) v(c6) v(c7) v(c8) v(c9) v(c10) v(c11)
.endc
.end
