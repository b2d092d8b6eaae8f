pixel_logic co-simulation smoke test

.lib cornerMOSlv.lib mos_tt
.include pixel_logic.inc

.param vdd=1.2
vddd vddd 0 {vdd}
vss vss 0 0

* stimulus through 1 kohm with 1 ns edges
* wake clock from 0.5 us (armed at 13.3 us, blank over at 14.1 us), read clock from 19.2 us
vclk_wake clk_source clk_mid pulse(0 {vdd} 0.599u 1n 1n 49n 100n 140)
vclk_read clk_mid 0 pulse(0 {vdd} 19.199u 1n 1n 49n 100n 16)
rclk clk_source clk 1k

vrst_n rst_n_source 0 pwl(0 0 0.2u 0 0.201u {vdd})
rrst_n rst_n_source rst_n 1k

vpd pd_source 0 pwl(0 {vdd} 0.5u {vdd} 0.501u 0 19u 0 19.001u {vdd})
rpd pd_source pd 1k

* read rises just after a rising clock edge, so the clock gate is exercised
vread read_source 0 pwl(0 0 19.21u 0 19.211u {vdd} 20.41u {vdd} 20.411u 0)
rread read_source read 1k

vsin sin_source 0 0
rsin sin_source sin 1k

* a pulse across the arming edge, one from the blank to after it, then four in the window
* and one above it
vhit_l hit_l_source 0 pwl(0 0
+ 13.0u 0 13.001u {vdd} 13.5u {vdd} 13.501u 0
+ 13.8u 0 13.801u {vdd} 14.3u {vdd} 14.301u 0
+ 14.6u 0 14.601u {vdd} 14.9u {vdd} 14.901u 0
+ 15.5u 0 15.501u {vdd} 15.8u {vdd} 15.801u 0
+ 16.3u 0 16.301u {vdd} 16.6u {vdd} 16.601u 0
+ 17.0u 0 17.001u {vdd} 17.5u {vdd} 17.501u 0
+ 18.0u 0 18.001u {vdd} 18.3u {vdd} 18.301u 0)
rhit_l hit_l_source hit_l 1k

vhit_h hit_h_source 0 pwl(0 0 17.05u 0 17.051u {vdd} 17.4u {vdd} 17.401u 0)
rhit_h hit_h_source hit_h 1k

xdut vddd vss clk rst_n pd read sin hit_l hit_h
+ pd_analog fe_reset preset csa_reset sout armed
+ c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 pixel_logic

* sout drives the next pixel's sin
xload sout_load sout vddd vss sg13g2_buf_1

.control
set num_threads=1
save clk pd read sout armed fe_reset csa_reset preset pd_analog
+ c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11
tran 5n 21u 0 50n

* power-down state, in reset and after it
meas tran fe_reset_start find v(fe_reset) at=0.15u
meas tran csa_reset_start find v(csa_reset) at=0.15u
meas tran preset_start find v(preset) at=0.15u
meas tran pd_analog_start find v(pd_analog) at=0.15u
meas tran armed_start find v(armed) at=0.15u
meas tran fe_reset_released find v(fe_reset) at=0.45u
meas tran csa_reset_released find v(csa_reset) at=0.45u
let start_state = (fe_reset_start gt 0.6) + (csa_reset_start gt 0.6) + (preset_start gt 0.6)
+ + (pd_analog_start gt 0.6) + (armed_start lt 0.6)
+ + (fe_reset_released gt 0.6) + (csa_reset_released gt 0.6)

* wake timing from the fall of pd at 0.5 us
meas tran fe_reset_fall when v(fe_reset)=0.6 fall=1
meas tran csa_reset_fall when v(csa_reset)=0.6 fall=1
meas tran preset_fall when v(preset)=0.6 fall=1
meas tran armed_rise when v(armed)=0.6 rise=1
meas tran pd_analog_rise when v(pd_analog)=0.6 rise=1 from=1u
let wake_fe_reset_us = (fe_reset_fall - 0.5e-6) * 1e6
let wake_csa_reset_us = (csa_reset_fall - 0.5e-6) * 1e6
let wake_preset_us = (preset_fall - 0.5e-6) * 1e6
let wake_armed_us = (armed_rise - 0.5e-6) * 1e6
let disarm_ns = (pd_analog_rise - 19e-6) * 1e9

* each wake edge within 10 ns of its clk edge
let wake_misses = (abs(wake_fe_reset_us - 3.0) gt 0.01) + (abs(wake_csa_reset_us - 6.0) gt 0.01)
+ + (abs(wake_preset_us - 4.5) gt 0.01) + (abs(wake_armed_us - 12.8) gt 0.01)

* counter bits before power-down and after the read
let count = 0
let left = 0
let weight = 1
foreach bit c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11
  meas tran level find v($bit) at=18.9u
  let count = count + weight * (level gt 0.6)
  meas tran level find v($bit) at=20.9u
  let left = left + weight * (level gt 0.6)
  let weight = weight * 2
end

* serial read, sampled 10 ns before each shift edge
let read = 0
let index = 0
while index < 12
  let moment = 19.29e-6 + index * 1e-7
  meas tran level find v(sout) at=$&moment
  let read = read * 2 + (level gt 0.6)
  let index = index + 1
end

echo start_state = $&start_state
echo wake_fe_reset_us = $&wake_fe_reset_us
echo wake_csa_reset_us = $&wake_csa_reset_us
echo wake_preset_us = $&wake_preset_us
echo wake_armed_us = $&wake_armed_us
echo disarm_ns = $&disarm_ns
echo count = $&count
echo read = $&read
echo left = $&left

if start_state ne 7
  echo error: outputs wrong in power-down
  quit 1
end
if wake_misses ne 0
  echo error: $&wake_misses wake edges off their clk edges
  quit 1
end
if count ne 4
  echo error: count $&count, expected 4
  quit 1
end
if read ne count
  echo error: read $&read differs from count $&count
  quit 1
end
if left ne 0
  echo error: $&left left in the counter after the read
  quit 1
end
quit 0
.endc

.end
