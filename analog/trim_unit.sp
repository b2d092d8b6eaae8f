.subckt trim_unit vss vbn_dac b bb fin fth

* one lsb, 2 x 2 vbn_dac units
xs1a tap vbn_dac s1 vss sg13_lv_nmos w=0.15u l=8u ng=1 $ vbn_dac unit
xs1b s1 vbn_dac vss vss sg13_lv_nmos w=0.15u l=8u ng=1 $ vbn_dac unit
xs2a tap vbn_dac s2 vss sg13_lv_nmos w=0.15u l=8u ng=1 $ vbn_dac unit
xs2b s2 vbn_dac vss vss sg13_lv_nmos w=0.15u l=8u ng=1 $ vbn_dac unit

* steering
xon fin b tap vss sg13_lv_nmos w=0.15u l=0.13u ng=1 $ minimum length leaks least through channel and gate
xoff fth bb tap vss sg13_lv_nmos w=0.15u l=0.13u ng=1 $ minimum length leaks least through channel and gate

.ends trim_unit
