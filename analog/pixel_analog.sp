.subckt pixel_analog vdda vss in inj vbl vthl vthh tl0 tl1 tl2 tl3 th0 th1 th2 th3 pd fe_reset preset csa_reset hit_l hit_h
+ gate csa_x csa_xg sum sumg sh_y sh_yg shaped blr_in
* wake order: fe_reset ends the rf gate precharge, preset then releases the shaper and the
* restorer while the charge amplifier is still held in reset, so that the shaper's release cannot
* disturb it, and csa_reset releases the charge amplifier last; the restorer clears its small dc step
xbias vdda vss pd fe_reset vbn vbnc vbp vbn_dac vbn_dach vrf bias
* each loop closes through a pair of ports (gate and in, csa_x and csa_xg, sumg and sum,
* sh_yg and sh_y, blr_in and shaped) that the benches join, or break to measure the loop gain
xcore vdda vss pd csa_reset vbn vbnc vbp vrf in gate inj csa_out csa_x csa_xg sum sumg top out out shaped
+ sh_y sh_yg core
xblr vdda vss pd vbn vbn_dac preset hit_l blr_in vbl sum top out blr
xcompl vdda vss pd vbn vbp shaped vthl finl fthl hit_l comparator
xcomph vdda vss pd vbn vbp shaped vthh finh fthh hit_h comparator
xtriml vdda vss vbn_dac tl0 tl1 tl2 tl3 finl fthl trim_dac
xtrimh vdda vss vbn_dach th0 th1 th2 th3 finh fthh trim_dac

* estimated wire loads outside the drawn core
xw1 in vss cparasitic c=6f
xw2 inj vss cparasitic c=3f
xw4 sum vss cparasitic c=1f
xw5 top vss cparasitic c=1f
xw6 out vss cparasitic c=2f
xw7 shaped vss cparasitic c=6f
xw8 vbl vss cparasitic c=8f
xw9 vthl vss cparasitic c=8f
xw10 vthh vss cparasitic c=8f
xw11 finl vss cparasitic c=2f
xw12 fthl vss cparasitic c=2f
xw13 finh vss cparasitic c=2f
xw14 fthh vss cparasitic c=2f
xw15 hit_l vss cparasitic c=4f
xw16 hit_h vss cparasitic c=4f
xw17 vbn vss cparasitic c=15f
xw18 vbnc vss cparasitic c=10f
xw19 vbp vss cparasitic c=15f
xw20 vbn_dac vss cparasitic c=15f
xw34 vbn_dach vss cparasitic c=10f
xw21 vrf vss cparasitic c=3f
xw22 pd vss cparasitic c=10f
xw23 fe_reset vss cparasitic c=8f
xw24 preset vss cparasitic c=6f
xw33 csa_reset vss cparasitic c=6f
xw25 tl0 vss cparasitic c=3f
xw26 tl1 vss cparasitic c=3f
xw27 tl2 vss cparasitic c=3f
xw28 tl3 vss cparasitic c=3f
xw29 th0 vss cparasitic c=3f
xw30 th1 vss cparasitic c=3f
xw31 th2 vss cparasitic c=3f
xw32 th3 vss cparasitic c=3f
.ends
