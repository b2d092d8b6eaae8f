.subckt shaper vdda vss vbp in sum sumg top out cl shaped y yg
* charge amplifier, gain cc/ch = 3
xcc in sum cap_cmim w=5.42u l=5.42u $ cc 45 ff, light enough for the csa's rise time
xch top sum cap_cmim w=3.11u l=3.11u $ ch 15 ff, alone in feedback

* input and regulated cascode
xm1 y sumg vss vss sg13_lv_nmos w=0.3u l=1u $ 0.8 ua at gm/id 8, small gate for little leakage on the summing node
xm2 out gb y vss sg13_lv_nmos w=1u l=0.5u $ cascode
xm3 gb yg vss vss sg13_lv_nmos w=0.3u l=1u $ booster, small gate on the cascode node
xcb gb vss cap_cmim w=3.5u l=3.5u $ 20 ff keeps the booster loop below the cascode node's pole
xm4 out vbp vdda vdda sg13_lv_pmos w=4u l=4u ng=8 $ 8 vbp units, 0.8 ua
xm5 gb vbp vdda vdda sg13_lv_pmos w=1u l=4u ng=2 $ 2 vbp units

* active pole
xcl cl vss cap_cmim w=9u l=9u $ cl 123 ff, closed-loop bandwidth near 1.3 mhz

* passive pole
xrp out shaped vss rhigh w=0.5u l=470u $ rp 1.36 mohm
xcp shaped vss cap_cmim w=6u l=6u $ cp 55 ff, with about 25 ff of comparator and restorer inputs
.ends
