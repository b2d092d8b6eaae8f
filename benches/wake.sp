wake: power-down release with the wake sequence from the logic, no pulse
.include $ROOT/benches/fixture.inc
.include $ROOT/benches/pixel.inc
.include $ROOT/benches/pixel_logic.inc
.include $ROOT/benches/ramp.inc

xlogic vddd vss clk rst_n pd read sin hit_l hit_h
+ pd_analog fe_reset preset csa_reset sout armed
+ c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 pixel_logic

.include $ROOT/benches/thresholds.inc
rthl vthl_src vthl 10k
rthh vthh_src vthh 10k

* power-down from the start, released at 5 us; the clock runs through the wake and the blank
vrst rst_src 0 pwl(0 0 2u 0 2.001u {vdd})
rrst rst_src rst_n 1k
vpd pd_src 0 pwl(0 {vdd} 5u {vdd} 5.001u 0)
rpd pd_src pd 1k
vclk clk_src 0 pulse(0 {vdd} 4.55u 1n 1n 49n 100n 140)
rclk clk_src clk 1k
vread read_src 0 0
rread read_src read 1k
vsin sin_src 0 0
rsin sin_src sin 1k

.control
set wr_singlescale
set wr_vecnames
save shaped vbl fe_reset csa_reset preset xpixel.vrf
tran 10n 320u 0 500n
wrdata wake.txt v(shaped) v(vbl) v(fe_reset) v(csa_reset) v(preset) v(xpixel.vrf)
.endc
.end
