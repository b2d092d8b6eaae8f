* supplies ramp in 1 us, then the wake sequence of the logic from static sources: the rf gate
* precharge ends at 3 us (fe_reset), the shaper and restorer are released at 4.5 us (preset) and
* the charge amplifier at 6 us (csa_reset)
.include $ROOT/benches/ramp.inc
vfe fe_reset_in 0 pwl(0 0 1u {vdd} 3u {vdd} 3.001u 0)
vcr csa_reset_in 0 pwl(0 0 1u {vdd} 6u {vdd} 6.001u 0)
vps preset_in 0 pwl(0 0 1u {vdd} 4.5u {vdd} 4.501u 0)
xbfe fe_reset fe_reset_in vddd vss sg13g2_buf_1
xbcr csa_reset csa_reset_in vddd vss sg13g2_buf_1
xbps preset preset_in vddd vss sg13g2_buf_1
