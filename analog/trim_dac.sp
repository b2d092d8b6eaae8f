.subckt trim_dac vdda vss vbn_dac b0 b1 b2 b3 fin fth

* bit inverters
xpb0 bb0 b0 vdda vdda sg13_lv_pmos w=0.15u l=1u ng=1 $ l 1 for leakage
xnb0a bb0 b0 nb0 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 $ stacked minimum length leaks least
xnb0b nb0 b0 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 $ stack
xpb1 bb1 b1 vdda vdda sg13_lv_pmos w=0.15u l=1u ng=1 $ l 1 for leakage
xnb1a bb1 b1 nb1 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 $ stacked minimum length leaks least
xnb1b nb1 b1 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 $ stack
xpb2 bb2 b2 vdda vdda sg13_lv_pmos w=0.15u l=1u ng=1 $ l 1 for leakage
xnb2a bb2 b2 nb2 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 $ stacked minimum length leaks least
xnb2b nb2 b2 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 $ stack
xpb3 bb3 b3 vdda vdda sg13_lv_pmos w=0.15u l=1u ng=1 $ l 1 for leakage
xnb3a bb3 b3 nb3 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 $ stacked minimum length leaks least
xnb3b nb3 b3 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 $ stack

* binary weights, one instance per unit
xu0_0 vss vbn_dac b0 bb0 fin fth trim_unit
xu1_0 vss vbn_dac b1 bb1 fin fth trim_unit
xu1_1 vss vbn_dac b1 bb1 fin fth trim_unit
xu2_0 vss vbn_dac b2 bb2 fin fth trim_unit
xu2_1 vss vbn_dac b2 bb2 fin fth trim_unit
xu2_2 vss vbn_dac b2 bb2 fin fth trim_unit
xu2_3 vss vbn_dac b2 bb2 fin fth trim_unit
xu3_0 vss vbn_dac b3 bb3 fin fth trim_unit
xu3_1 vss vbn_dac b3 bb3 fin fth trim_unit
xu3_2 vss vbn_dac b3 bb3 fin fth trim_unit
xu3_3 vss vbn_dac b3 bb3 fin fth trim_unit
xu3_4 vss vbn_dac b3 bb3 fin fth trim_unit
xu3_5 vss vbn_dac b3 bb3 fin fth trim_unit
xu3_6 vss vbn_dac b3 bb3 fin fth trim_unit
xu3_7 vss vbn_dac b3 bb3 fin fth trim_unit

.ends trim_dac
