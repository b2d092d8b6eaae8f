.subckt blr vdda vss pd vbn vbn_dac preset fast up shaped vbl sum top out cl
* fast restore while preset is high: the shaper follows its input while ch and cl hold vbl.
* On release a opens first and f puts cl back on out, which e still holds at vbl; b puts ch back
* on out once out has reached vbl, and c and e let go of vbl last. The summing node never moves,
* so the charge amplifier is not disturbed.
xa1 out ag mid vss sg13_lv_nmos w=0.15u l=0.13u $ follower switch, smallest
xa2 mid ag sum vss sg13_lv_nmos w=0.15u l=0.18u $ follower switch; its length matches its charge to the dummy's
xa3 mid hold out vdda sg13_lv_pmos w=0.15u l=0.13u $ holds mid at out, so xa2 is off with a negative vgs
xa4 sum agb sum vss sg13_lv_nmos w=0.15u l=0.13u $ dummy, takes back xa2's charge
xb top bl out vdda sg13_lv_pmos w=0.6u l=0.13u $ ch back on out
xbn top bh out vss sg13_lv_nmos w=0.3u l=0.13u $ nmos half, so the switch conducts at any output level
xf cl hold out vdda sg13_lv_pmos w=0.6u l=0.13u $ cl back on out
xfn cl run out vss sg13_lv_nmos w=0.3u l=0.13u $ nmos half
xc top late vbl vdda sg13_lv_pmos w=0.3u l=0.13u $ ch plate to vbl
xe cl late vbl vdda sg13_lv_pmos w=0.3u l=0.13u $ cl to vbl

* release sequence
xg1 agb preset vdda vdda sg13_lv_pmos w=0.15u l=0.13u $ inverter
xg2 agb preset vss vss sg13_lv_nmos w=0.15u l=0.13u $ inverter
xg3 ag agb vdda vdda sg13_lv_pmos w=0.15u l=0.13u $ inverter
xg4 ag agb vss vss sg13_lv_nmos w=0.15u l=0.13u $ inverter
xi1 run ag vdda vdda sg13_lv_pmos w=0.15u l=0.13u $ weak, so that run trips only once ag is near 0.3 v and a is off
xi2 run ag vss vss sg13_lv_nmos w=1u l=0.13u $ strong
xi3 hold run vdda vdda sg13_lv_pmos w=0.15u l=0.13u $ inverter
xi4 hold run vss vss sg13_lv_nmos w=0.15u l=0.13u $ inverter
xi14 bl run vdda vdda sg13_lv_pmos w=1u l=0.13u $ fast rise
xi15 bl run bp vss sg13_lv_nmos w=0.15u l=0.13u $ slow fall
xi16 bp run vss vss sg13_lv_nmos w=0.15u l=5u $ weak pull-down; gated by run, so its gate does not leak in power-down
xcb bl vss cap_cmim w=10u l=10u $ about 50 ns, while out settles on vbl through f and e
xi17 bh bl vdda vdda sg13_lv_pmos w=0.15u l=0.13u $ inverter
xi18 bh bl vss vss sg13_lv_nmos w=0.15u l=0.13u $ inverter
xi6 late bl lp vdda sg13_lv_pmos w=0.15u l=0.13u $ slow rise
xi7 lp vss vdda vdda sg13_lv_pmos w=0.15u l=10u $ weak pull-up instead of a bias line, which the edge would kick
xi8 late bl vss vss sg13_lv_nmos w=1u l=0.13u $ fast fall
xcl late vss cap_cmim w=3u l=3u $ about 100 ns: out settles on vbl through b and c before they let go

* preamp input on vbl while restoring and for about 1 us after, so the slow path stays balanced
* until shaped has settled from the release
xs1 sense look shaped vdda sg13_lv_pmos w=0.3u l=0.13u $ switch
xs2 sense wait vbl vdda sg13_lv_pmos w=0.3u l=0.13u $ switch
xi9 wait hold wp vdda sg13_lv_pmos w=0.15u l=0.13u $ slow rise
xi10 wp vss vdda vdda sg13_lv_pmos w=0.15u l=20u $ weak pull-up
xi11 wait hold vss vss sg13_lv_nmos w=1u l=0.13u $ fast fall
xcw wait vss cap_cmim w=9u l=9u $ about 1 us
xi12 look wait vdda vdda sg13_lv_pmos w=0.15u l=0.13u $ inverter
xi13 look wait vss vss sg13_lv_nmos w=0.15u l=0.13u $ inverter

* preamp, gain about 5, which clips the drive at about 15 mv of error
xp1 pa sense pt vss sg13_lv_nmos w=1u l=0.5u $ 10 na, weak inversion
xp2 pb vbl pt vss sg13_lv_nmos w=1u l=0.5u $ matched to xp1
xp3 pt vbn_dac nt vss sg13_lv_nmos w=1.5u l=8u ng=10 $ 10 dac units, 20 na
xp4 pa pa vdda vdda sg13_lv_pmos w=0.45u l=0.5u ng=3 $ diode, 3 fingers
xp5 pb pb vdda vdda sg13_lv_pmos w=0.45u l=0.5u ng=3 $ diode, 3 fingers
xp6 pa pb vdda vdda sg13_lv_pmos w=0.3u l=0.5u ng=2 $ cross-coupled, 2 of 3 fingers: gain (1+2/3)/(1-2/3) = 5
xp7 pb pa vdda vdda sg13_lv_pmos w=0.3u l=0.5u ng=2 $ cross-coupled

* transconductor, 2 na while counting and 6 na from power-down release to arming, so that the
* charge amplifier's release is gone by the time the pixel arms; the step up happens inside the
* fast restore, where the follower absorbs it
xo1 oa pa ot vss sg13_lv_nmos w=0.5u l=0.5u $ weak inversion
xo2 ob pb ot vss sg13_lv_nmos w=0.5u l=0.5u $ matched to xo1
xo3 ot vbn_dac nt vss sg13_lv_nmos w=0.15u l=8u $ one dac unit, 2 na
xo4 ot up ow vss sg13_lv_nmos w=0.3u l=0.5u $ switch
xo8 ot fast ow vss sg13_lv_nmos w=0.3u l=0.5u $ switch
xo5 ow vbn_dac nt vss sg13_lv_nmos w=0.3u l=8u ng=2 $ 2 dac units, 4 na
xo6 oa oa vdda vdda sg13_lv_pmos w=1.2u l=1u ng=8 $ 8 fingers, l 1 for copies at unequal drain voltage
xo7 ob ob vdda vdda sg13_lv_pmos w=1.2u l=1u ng=8 $ 8 fingers

* footer: the tails leak about 15 nA at ff and 70 c with their gates at vss
xn1 nt pdb vss vss sg13_lv_nmos w=0.3u l=0.13u $ shortest nmos leaks least
xn2 pdb pd vdda vdda sg13_lv_pmos w=0.15u l=1u $ inverter
xn3 pdb pd vss vss sg13_lv_nmos w=0.15u l=0.13u $ inverter

* output divided by 64 in equal fingers (lengths do not divide in this kit), so that the loop is
* about 6 us with na tails; every nmos copy and its diode sit under a cascode from vbn
xd1 ta oa vdda vdda sg13_lv_pmos w=0.15u l=1u $ 1 of 8
xc3 ta vbn da vss sg13_lv_nmos w=0.3u l=1u $ cascode
xd2 da ta vss vss sg13_lv_nmos w=1.2u l=1u ng=8 $ 8 fingers
xd3 ca ta vss vss sg13_lv_nmos w=0.15u l=1u $ 1 of 8, sinks from sum
xc1 sum vbn ca vss sg13_lv_nmos w=0.3u l=1u $ cascode
xd4 tb ob vdda vdda sg13_lv_pmos w=0.15u l=1u $ 1 of 8
xc4 tb vbn db vss sg13_lv_nmos w=0.3u l=1u $ cascode
xd5 db tb vss vss sg13_lv_nmos w=1.2u l=1u ng=8 $ 8 fingers
xd6 cb tb vss vss sg13_lv_nmos w=0.15u l=1u $ 1 of 8
xc2 dc vbn cb vss sg13_lv_nmos w=0.3u l=1u $ cascode
xd7 dc dc vdda vdda sg13_lv_pmos w=0.15u l=1u $ 1:1
xd8 sum dc vdda vdda sg13_lv_pmos w=0.15u l=1u $ sources into sum
.ends
