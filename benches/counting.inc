* counting mode held by static logic levels through kit buffers;
* fe_reset, csa_reset and preset come from release.inc (transients) or steady.inc (dc, ac and noise)
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
vlow logic_low 0 0
xbpd pd_analog logic_low vddd vss sg13g2_buf_1
xlhl hit_l_load hit_l vddd vss sg13g2_buf_1
xlhh hit_h_load hit_h vddd vss sg13g2_buf_1
rthl vthl_src vthl 10k
rthh vthh_src vthh 10k
