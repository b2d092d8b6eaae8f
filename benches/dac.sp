dac: trip shift per lsb of both trim dacs, from threshold ramps at codes 0 and 15 in the whole pixel
.include $ROOT/benches/fixture.inc
.include $ROOT/benches/counting.inc
.include $ROOT/benches/trim_pixel.inc
.include $ROOT/benches/release.inc
.param top={vbl_v + 0.06} bottom={vbl_v - 0.06}

* thresholds
* both ramp down through the trips at 8 mV/us, at code 0 from 13 us and at code 15 from 30 us,
* and rise in between so that the comparators fall back; the delay of the comparator is the same
* at both codes and drops out of the step
vthl vthl_src 0 pwl(0 {vbl_v + 0.3} 12u {top} 13u {top} 28u {bottom} 29u {top} 30u {top} 45u {bottom})
vthh vthh_src 0 pwl(0 {vbl_v + 0.3} 12u {top} 13u {top} 28u {bottom} 29u {top} 30u {top} 45u {bottom})

* codes 0, then 15 from 29.5 us
vbitl0 bitl0_src 0 pwl(0 0 29.5u 0 29.502u {vdd})
vbitl1 bitl1_src 0 pwl(0 0 29.5u 0 29.502u {vdd})
vbitl2 bitl2_src 0 pwl(0 0 29.5u 0 29.502u {vdd})
vbitl3 bitl3_src 0 pwl(0 0 29.5u 0 29.502u {vdd})
vbith0 bith0_src 0 pwl(0 0 29.5u 0 29.502u {vdd})
vbith1 bith1_src 0 pwl(0 0 29.5u 0 29.502u {vdd})
vbith2 bith2_src 0 pwl(0 0 29.5u 0 29.502u {vdd})
vbith3 bith3_src 0 pwl(0 0 29.5u 0 29.502u {vdd})

.control
save shaped vthl vthh hit_l hit_h
tran 1n 45u 0 100n
meas tran low0 when v(hit_l)=0.55 rise=1 from=13u to=28u
meas tran low15 when v(hit_l)=0.55 rise=1 from=30u to=45u
meas tran high0 when v(hit_h)=0.55 rise=1 from=13u to=28u
meas tran high15 when v(hit_h)=0.55 rise=1 from=30u to=45u
meas tran shaped_low0 find v(shaped) at=low0
meas tran shaped_low15 find v(shaped) at=low15
meas tran shaped_high0 find v(shaped) at=high0
meas tran shaped_high15 find v(shaped) at=high15
meas tran th_low0 find v(vthl) at=low0
meas tran th_low15 find v(vthl) at=low15
meas tran th_high0 find v(vthh) at=high0
meas tran th_high15 find v(vthh) at=high15
let step_low_mv = 1000 * ((shaped_low15 - th_low15) - (shaped_low0 - th_low0)) / 15
let step_high_mv = 1000 * ((shaped_high15 - th_high15) - (shaped_high0 - th_high0)) / 15
let range_low_mv = 15 * step_low_mv
let range_high_mv = 15 * step_high_mv
print step_low_mv step_high_mv range_low_mv range_high_mv
.endc
.end
