* sensor, references and trims around pixel_analog; the supplies come from ramp.inc
* (transients) or steady.inc (dc, ac and noise)
.param vbl_v=0.65 vthl_v=0.72 vthh_v=0.78 q_e=1.602176634e-19 inj_v=0.5 inj_step=0 inj_t=1
.include $ROOT/analog/pixel_analog.sp

vss vss 0 0

* sensor: 100 ff with 50 pa of leakage; charge from current pulses of 10 ns
cdet in vss 100f
ileak vss in dc 50p ac 0

* column references and calibration input, each through its source impedance
vvbl vbl_src 0 {vbl_v}
rvbl vbl_src vbl 10k
vinj inj_src 0 pwl(0 {inj_v} {inj_t} {inj_v} {inj_t + 2n} {inj_v + inj_step})
rinj inj_src inj 1k

* trim codes 8 and 8, the middle of the offset-binary range
vt1 trim_one 0 {vdd}
vt0 trim_zero 0 0
rtl0 trim_zero tl0 1k
rtl1 trim_zero tl1 1k
rtl2 trim_zero tl2 1k
rtl3 trim_one tl3 1k
rth0 trim_zero th0 1k
rth1 trim_zero th1 1k
rth2 trim_zero th2 1k
rth3 trim_one th3 1k

