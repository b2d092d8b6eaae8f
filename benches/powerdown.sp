powerdown: analog supply current with the chain powered down, from a transient
.include $ROOT/benches/fixture.inc
.include $ROOT/benches/ramp.inc
.include $ROOT/benches/pixel.inc
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* power-down levels from the logic through kit buffers: pd_analog, fe_reset, csa_reset and preset high
vhigh logic_high 0 {vdd}
xbpd pd_analog logic_high vddd vss sg13g2_buf_1
xbfe fe_reset logic_high vddd vss sg13g2_buf_1
xbps preset logic_high vddd vss sg13g2_buf_1
vlow logic_low 0 0
xbcr csa_reset logic_high vddd vss sg13g2_buf_1
xlhl hit_l_load hit_l vddd vss sg13g2_buf_1
xlhh hit_h_load hit_h vddd vss sg13g2_buf_1
vthl vthl_src 0 {vthl_v}
rthl vthl_src vthl 10k
vthh vthh_src 0 {vthh_v}
rthh vthh_src vthh 10k

.control
set wr_singlescale
set wr_vecnames
save i(vdda)
tran 10n 40u 0 500n
wrdata powerdown.txt i(vdda)
.endc
.end
