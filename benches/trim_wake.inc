* steady supplies, then the wake order of release.inc from 0.5 us
* the operating point is solved with the chain held in reset, which costs half of a supply ramp
* at typical; at slow it does not converge, so only the typical trim runs start this way
vdda vdda 0 {vdd}
vddd vddd 0 {vdd}
vfe fe_reset_in 0 pwl(0 {vdd} 0.5u {vdd} 0.501u 0)
vcr csa_reset_in 0 pwl(0 {vdd} 2u {vdd} 2.001u 0)
vps preset_in 0 pwl(0 {vdd} 3.5u {vdd} 3.501u 0)
xbfe fe_reset fe_reset_in vddd vss sg13g2_buf_1
xbcr csa_reset csa_reset_in vddd vss sg13g2_buf_1
xbps preset preset_in vddd vss sg13g2_buf_1
