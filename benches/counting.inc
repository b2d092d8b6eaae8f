* counting mode held by static logic levels through kit buffers, thresholds from parameters;
* fe_reset, blr_fast and blr_up come from release.inc (transients) or steady.inc (dc, ac and noise)
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
vlow logic_low 0 0
xbpd pd_analog logic_low vddd vss sg13g2_buf_1
xlhl hit_l_load hit_l vddd vss sg13g2_buf_1
xlhh hit_h_load hit_h vddd vss sg13g2_buf_1
vthl vthl_src 0 {vthl_v}
rthl vthl_src vthl 10k
vthh vthh_src 0 {vthh_v}
rthh vthh_src vthh 10k
