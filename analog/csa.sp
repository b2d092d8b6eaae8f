.subckt csa vdda vss pd reset vbn vbnc vrf in gate inj out x xg
* input and regulated cascode
xm1 x gate vdda vdda sg13_lv_pmos w=15u l=0.5u ng=30 $ 3 ua, gm/id 22, gm 70 us; 30 fingers at the rf replica's density; 7.5 um2 for 1/f
xm2 out g2 x vdda sg13_lv_pmos w=4u l=0.5u ng=4 $ cascode, vsd of xm1 set by the booster
xm3 g2 xg vdda vdda sg13_lv_pmos w=20u l=0.5u ng=20 $ booster at 1/20 of xm1's density, so vsg(xm1) - vsg(xm3) leaves xm2 about 100 mv
xm4 g2 vbn ns vss sg13_lv_nmos w=1u l=4u ng=2 $ 2 vbn units, 0.2 ua
xcb g2 vss cap_cmim w=5u l=5u $ 38 ff puts the booster loop well below the cascode node's pole

* output sink, cascoded
xm5 out vbnc nc vss sg13_lv_nmos w=15u l=1u ng=30 $ cascode units on vbnc, output resistance for an open-loop gain near 2000
xm6 nc vbn ns vss sg13_lv_nmos w=15u l=4u ng=30 $ 30 vbn units, 3 ua

* footer: at ff and 70 c the sinks leak 30 nA with their gates at vss, so power-down opens them
xm10 ns pdb vss vss sg13_lv_nmos w=2u l=0.13u ng=2 $ shortest nmos leaks least; 5 mv drop at 3 ua
xm11 pdb pd vdda vdda sg13_lv_pmos w=0.15u l=1u $ inverter
xm12 pdb pd vss vss sg13_lv_nmos w=0.15u l=0.13u $ inverter

* feedback
* cf 5.4 ff: 2.5 units of cinj, two in parallel and a series pair
xcf1 in out cap_cmim w=1.15u l=1.15u
xcf2 in out cap_cmim w=1.15u l=1.15u
xcf3 in cfm cap_cmim w=1.15u l=1.15u
xcf4 cfm out cap_cmim w=1.15u l=1.15u
xmrf out vrf in vdda sg13_lv_pmos w=0.6u l=8u ng=1 $ rf, 28 mohm at zero vds from the replica gate; source on the input, so a pulse saturates it; 4.8 um2 against its replica
xcinj in inj cap_cmim w=1.15u l=1.15u $ cinj 2.2 ff, one unit, top plate on the input like cf; 1.14 um is under the 1.3 um2 that a mim needs

* reset across cf
xm7 rstb reset vdda vdda sg13_lv_pmos w=0.3u l=0.13u $ inverter
xm8 rstb reset vss vss sg13_lv_nmos w=0.15u l=0.13u $ inverter
xm9 out rstb in vdda sg13_lv_pmos w=0.3u l=0.13u $ switch, twice the dummy, so half its channel charge is what the dummy takes back
xm13 rstd rstb vdda vdda sg13_lv_pmos w=0.15u l=0.13u $ inverter, so the dummy turns on after the switch turns off
xm14 rstd rstb vss vss sg13_lv_nmos w=0.15u l=0.13u $ inverter
xm15 in rstd in vdda sg13_lv_pmos w=0.15u l=0.13u $ dummy
.ends
