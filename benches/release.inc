* supplies ramp in 1 us; the wake sequence of the logic, shortened: the shaper is released at
* 3 us (fe_reset), the charge amplifier at 4.5 us (csa_reset), and the restorer leaves its fast
* mode at 7 us (blr_fast)
.include $ROOT/benches/ramp.inc
vfe fe_reset_in 0 pwl(0 0 1u {vdd} 3u {vdd} 3.001u 0)
vcr csa_reset_in 0 pwl(0 0 1u {vdd} 4.5u {vdd} 4.501u 0)
vbf blr_fast_in 0 pwl(0 0 1u {vdd} 6u {vdd} 6.001u 0)
xbfe fe_reset fe_reset_in vddd vss sg13g2_buf_1
xbcr csa_reset csa_reset_in vddd vss sg13g2_buf_1
xbbf blr_fast blr_fast_in vddd vss sg13g2_buf_1
