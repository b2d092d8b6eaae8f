* pixel_logic: window logic, wake timer and counter, co-simulated in Icarus

.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.subckt pixel_logic vddd vss clk rst_n pd read sin hit_l hit_h
+ pd_analog fe_reset preset csa_reset sout armed
+ c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11

* the comparator outputs pass through kit buffers; the bench inputs reach the bridge through
* their own source resistors, because a transistor buffer on clk costs about 50 time steps an edge
xin_hit_l hit_l_b hit_l vddd vss sg13g2_buf_1
xin_hit_h hit_h_b hit_h vddd vss sg13g2_buf_1

* equal thresholds, so that a slow edge never passes through an unknown state
* (0 to x to 1 would be two rising edges in Verilog)
ain [clk rst_n pd read sin hit_l_b hit_h_b]
+ [clk_d rst_n_d pd_d read_d sin_d hit_l_d hit_h_d] logic_in
.model logic_in adc_bridge in_low=0.6 in_high=0.6 rise_delay=1n fall_delay=1n

* vector elements are listed MSB first, as in the Verilog concatenations
* din = {hit_h, hit_l, sin, read, pd, rst_n, clk}
* dout = {count[11:0], armed, sout, csa_reset, preset, fe_reset, pd_analog}
acore [hit_h_d hit_l_d sin_d read_d pd_d rst_n_d clk_d]
+ [c11_d c10_d c9_d c8_d c7_d c6_d c5_d c4_d c3_d c2_d c1_d c0_d
+ armed_d sout_d csa_reset_d preset_d fe_reset_d pd_analog_d] logic_core
.model logic_core d_cosim simulation="ivlng" delay=1n
+ sim_args=["$ROOT/build/logic/pixel_cosim.vvp"]

* logic outputs to the analog blocks pass through kit buffers; the ones that only the bench
* reads (sout, armed and the counter bits) come straight from the bridge
aout [pd_analog_d fe_reset_d preset_d csa_reset_d]
+ [pd_analog_a fe_reset_a preset_a csa_reset_a] logic_out
aread [sout_d armed_d
+ c0_d c1_d c2_d c3_d c4_d c5_d c6_d c7_d c8_d c9_d c10_d c11_d]
+ [sout armed c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11] logic_out
.model logic_out dac_bridge out_low=0 out_high=1.2 out_undef=0.6 t_rise=1n t_fall=1n

* output buffers
xout_pd_analog pd_analog pd_analog_a vddd vss sg13g2_buf_1
xout_fe_reset  fe_reset  fe_reset_a  vddd vss sg13g2_buf_1
xout_preset  preset  preset_a  vddd vss sg13g2_buf_1
xout_csa_reset csa_reset csa_reset_a vddd vss sg13g2_buf_1

.ends pixel_logic
