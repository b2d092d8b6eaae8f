.subckt blr vdda vss pd vbn vbn_dac preset hit shaped vbl sum top out

* preset order
* c lets go of vbl one gate after preset falls, the follower opens one gate later and ch returns
* to out two gates after that, so the summing node keeps the charge that puts out at vbl
xg1 agb preset vdda vdda sg13_lv_pmos w=0.15u l=0.13u $ inverter
xg2 agb preset vss vss sg13_lv_nmos w=0.15u l=0.13u $ inverter
xg3 ag agb vdda vdda sg13_lv_pmos w=0.15u l=0.13u $ inverter
xg4 ag agb vss vss sg13_lv_nmos w=0.15u l=0.13u $ inverter
xg5 bd ag vdda vdda sg13_lv_pmos w=0.15u l=0.13u $ inverter
xg6 bd ag vss vss sg13_lv_nmos w=0.15u l=0.13u $ inverter
xg7 bl bd vdda vdda sg13_lv_pmos w=0.15u l=0.13u $ inverter
xg8 bl bd vss vss sg13_lv_nmos w=0.15u l=0.13u $ inverter
xg9 bh bl vdda vdda sg13_lv_pmos w=0.15u l=0.13u $ inverter
xg10 bh bl vss vss sg13_lv_nmos w=0.15u l=0.13u $ inverter

* preset: the shaper follows its input while ch holds vbl
xa1 out ag mid vss sg13_lv_nmos w=0.15u l=0.13u $ follower switch, smallest
xa2 mid ag sum vss sg13_lv_nmos w=0.15u l=0.18u $ follower switch; its length matches its charge to the dummy's
xa3 mid ag out vdda sg13_lv_pmos w=0.15u l=0.13u $ holds mid at out, so xa2 is off with a negative vgs
xa4 sum agb sum vss sg13_lv_nmos w=0.15u l=0.13u $ dummy, takes back xa2's charge
xc top agb vbl vdda sg13_lv_pmos w=0.3u l=0.13u $ ch plate to vbl
xb top bl out vdda sg13_lv_pmos w=0.6u l=0.13u $ ch back on out
xbn top bh out vss sg13_lv_nmos w=0.3u l=0.13u $ nmos half, so the switch conducts at any output level

* hold for about 3 us from the rise of hit, past the tail of a pulse, however long hit stays
* high, so that a baseline stuck above vthl cannot hold the restorer for ever: the rise charges
* hn through a three-gate pulse, and one dac unit discharges it
xh1 hitb hit vdda vdda sg13_lv_pmos w=0.15u l=0.13u $ inverter
xh2 hitb hit vss vss sg13_lv_nmos w=0.15u l=0.13u $ inverter
xh8 hd1 hitb vdda vdda sg13_lv_pmos w=0.15u l=1u $ weak, about 1 ns on its 3 ff
xh9 hd1 hitb vss vss sg13_lv_nmos w=0.15u l=1u $ weak
xh10 hdb hd1 vdda vdda sg13_lv_pmos w=0.15u l=0.13u $ delay, low a while after hit rises
xh11 hdb hd1 vss vss sg13_lv_nmos w=0.15u l=0.13u $ delay
xh12 trigb hit vdda vdda sg13_lv_pmos w=0.15u l=0.13u $ nand of hit and hdb
xh13 trigb hdb vdda vdda sg13_lv_pmos w=0.15u l=0.13u $ nand
xh14 trigb hit th vss sg13_lv_nmos w=0.3u l=0.13u $ nand
xh15 th hdb vss vss sg13_lv_nmos w=0.3u l=0.13u $ nand
xh3 hn trigb vdda vdda sg13_lv_pmos w=0.6u l=0.13u $ charges hn on the rise
xh4 hn vbn_dac vss vss sg13_lv_nmos w=0.15u l=8u $ one dac unit, 2 na
xh7 hn agb vdda vdda sg13_lv_pmos w=0.15u l=0.13u $ fills hn while preset, so the hold outlasts the release while the preamp recovers
xch hn vss cap_cmim w=1.15u l=1.15u $ 2 ff and about 5 ff of junctions and gates: 7 ff x 0.8 v / 2 na
xh5 hnb hn vdda vdda sg13_lv_pmos w=0.15u l=2u $ long, so the slow edge of hn draws little
xh6 hnb hn vss vss sg13_lv_nmos w=0.15u l=2u $ long

* hold while preset or for a while after a hit
xk1 look hnb vdda vdda sg13_lv_pmos w=0.3u l=0.13u $ nand of hnb and agb: preset or held
xk2 look agb vdda vdda sg13_lv_pmos w=0.3u l=0.13u $ nand
xk3 look hnb kn vss sg13_lv_nmos w=0.3u l=0.13u $ nand
xk4 kn agb vss vss sg13_lv_nmos w=0.3u l=0.13u $ nand
xk5 lookb look vdda vdda sg13_lv_pmos w=0.15u l=0.13u $ inverter
xk6 lookb look vss vss sg13_lv_nmos w=0.15u l=0.13u $ inverter

* preamp, gain about 5, which clips the drive at about 15 mv of error; its output pole near
* 0.3 us delays the edge of a pulse past the start of the hold. its tail sits on vbn, because
* more gate area on vbn_dac made that line settle in 10 us at slow
xp1 pa shaped pt vss sg13_lv_nmos w=2u l=4u $ 12 na, weak inversion, 8 um2 against offset, which moves both thresholds, and no more gate on shaped
xp2 pb vbl pt vss sg13_lv_nmos w=2u l=4u $ matched to xp1
xp3 pt vbn pt2 vss sg13_lv_nmos w=0.5u l=8u $ four vbn units in series, 25 na
xp8 pt2 vbn nt vss sg13_lv_nmos w=0.5u l=8u $ in series
xp4 pa pa vdda vdda sg13_lv_pmos w=3u l=4u ng=3 $ diode, 3 fingers, 12 um2
xp5 pb pb vdda vdda sg13_lv_pmos w=3u l=4u ng=3 $ diode, 3 fingers
xp6 pa pb vdda vdda sg13_lv_pmos w=2u l=4u ng=2 $ cross-coupled, 2 of 3 fingers: gain (1+2/3)/(1-2/3) = 5
xp7 pb pa vdda vdda sg13_lv_pmos w=2u l=4u ng=2 $ cross-coupled

* integrator: the ota charges cint; vint reaches the summing node through cr, which makes a
* proportional path of 5 gm cr / cint (about 2.5 us with ch), and through a dc transconductor
* that supplies the summing node's leakage. vint settles near oa, so both halves of the ota
* see the same drain voltage. a hold steers the ota's output onto oa and leaves vint on cint,
* so the preamp can recover from a pulse without the integrator following it
xi1 oa pb ti vss sg13_lv_nmos w=1u l=4u $ weak inversion, 4 um2
xi2 io pa ti vss sg13_lv_nmos w=1u l=4u $ matched to xi1
xi3 oa oa vdda vdda sg13_lv_pmos w=0.5u l=8u $ mirror load, long for a high vsg
xi4 io oa vdda vdda sg13_lv_pmos w=0.5u l=8u $ matched to xi3
xi5 ti vbn_dac nt vss sg13_lv_nmos w=0.15u l=8u $ one dac unit, 2 na
xsa io look vint vdda sg13_lv_pmos w=0.15u l=0.13u $ output onto vint
xsb io lookb oa vdda sg13_lv_pmos w=0.15u l=0.13u $ output onto oa while held
xcint vint vss cap_cmim w=8.2u l=8.2u $ 100 ff
xcr vint sum cap_cmim w=1.63u l=1.63u $ 4 ff
xv vint agb oa vdda sg13_lv_pmos w=0.15u l=0.13u $ vint at oa while preset

* dc transconductor: vint against oa, 0.5 na tail, each side divided by 48 into sum, about
* 0.15 na/v, a tenth of the proportional path's crossover with cr; it holds vint near oa and
* supplies the summing node's leakage, up to 5 pa either way. the pa
* mirrors are thick-oxide devices, because a thin-oxide nmos carries about 1 na at vgs = 0 at ff
* and 70 c, and a thin-oxide pmos about 10 pa
xq1 qa vint tq vss sg13_lv_nmos w=0.3u l=2u $ weak inversion
xq2 qb oa tq vss sg13_lv_nmos w=0.3u l=2u $ matched to xq1
xq3 tq vbn_dac q1 vss sg13_lv_nmos w=0.15u l=8u $ four dac units in series, 0.5 na
xq4 q1 vbn_dac q2 vss sg13_lv_nmos w=0.15u l=8u $ in series
xq5 q2 vbn_dac q3 vss sg13_lv_nmos w=0.15u l=8u $ in series
xq6 q3 vbn_dac nt vss sg13_lv_nmos w=0.15u l=8u $ in series
xq7 qa qa vdda vdda sg13_hv_pmos w=14.4u l=0.5u ng=48 $ 48 fingers, short for a fast pole
xq8 qb qb vdda vdda sg13_hv_pmos w=14.4u l=0.5u ng=48 $ 48 fingers
xq9 sum qa vdda vdda sg13_hv_pmos w=0.3u l=0.5u $ one finger, sources into sum
xq10 qn qb vdda vdda sg13_hv_pmos w=0.3u l=0.5u $ one finger
xq11 qn qn vss vss sg13_hv_nmos w=0.3u l=0.5u $ 1:1
xq12 sum qn vss vss sg13_hv_nmos w=0.3u l=0.5u $ sinks from sum

* footer: the tails leak nA at ff and 70 c with their gates at vss
xn1 nt pdb vss vss sg13_lv_nmos w=0.3u l=0.13u $ shortest nmos leaks least
xn2 pdb pd vdda vdda sg13_lv_pmos w=0.15u l=1u $ inverter
xn3 pdb pd vss vss sg13_lv_nmos w=0.15u l=0.13u $ inverter

* estimated wiring of the switching nodes
xwag ag vss cparasitic c=1f
xwagb agb vss cparasitic c=1f
xwbd bd vss cparasitic c=1f
xwbl bl vss cparasitic c=1f
xwbh bh vss cparasitic c=1f
xwhb hitb vss cparasitic c=1f
xwhd hd1 vss cparasitic c=3f
xwhe hdb vss cparasitic c=1f
xwht trigb vss cparasitic c=1f
xwhn hnb vss cparasitic c=1f
xwlb lookb vss cparasitic c=1f
xwlo look vss cparasitic c=1f
.ends
