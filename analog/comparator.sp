.subckt comparator vdda vss pd vbn vbp in th fin fth out

* followers
xsw fsup pd vdda vdda sg13_lv_pmos w=0.3u l=1u ng=1 $ follower supply, off in power-down, l 1 for leakage
xfin fsup in fin vss sg13_lv_nmos w=0.58u l=10u ng=1 $ gm 1.6 us sets the trim step, long for matching
xfth fsup th fth vss sg13_lv_nmos w=0.58u l=10u ng=1 $ matched to xfin

* follower sinks, 4 x 4 vbn units each
xsin00 fin vbn sin00 vss sg13_lv_nmos w=0.5u l=4u ng=1 $ vbn unit
xsin01 sin00 vbn sin01 vss sg13_lv_nmos w=0.5u l=4u ng=1 $ vbn unit
xsin02 sin01 vbn sin02 vss sg13_lv_nmos w=0.5u l=4u ng=1 $ vbn unit
xsin03 sin02 vbn vss vss sg13_lv_nmos w=0.5u l=4u ng=1 $ vbn unit
xsin10 fin vbn sin10 vss sg13_lv_nmos w=0.5u l=4u ng=1 $ vbn unit
xsin11 sin10 vbn sin11 vss sg13_lv_nmos w=0.5u l=4u ng=1 $ vbn unit
xsin12 sin11 vbn sin12 vss sg13_lv_nmos w=0.5u l=4u ng=1 $ vbn unit
xsin13 sin12 vbn vss vss sg13_lv_nmos w=0.5u l=4u ng=1 $ vbn unit
xsin20 fin vbn sin20 vss sg13_lv_nmos w=0.5u l=4u ng=1 $ vbn unit
xsin21 sin20 vbn sin21 vss sg13_lv_nmos w=0.5u l=4u ng=1 $ vbn unit
xsin22 sin21 vbn sin22 vss sg13_lv_nmos w=0.5u l=4u ng=1 $ vbn unit
xsin23 sin22 vbn vss vss sg13_lv_nmos w=0.5u l=4u ng=1 $ vbn unit
xsin30 fin vbn sin30 vss sg13_lv_nmos w=0.5u l=4u ng=1 $ vbn unit
xsin31 sin30 vbn sin31 vss sg13_lv_nmos w=0.5u l=4u ng=1 $ vbn unit
xsin32 sin31 vbn sin32 vss sg13_lv_nmos w=0.5u l=4u ng=1 $ vbn unit
xsin33 sin32 vbn vss vss sg13_lv_nmos w=0.5u l=4u ng=1 $ vbn unit
xsth00 fth vbn sth00 vss sg13_lv_nmos w=0.5u l=4u ng=1 $ vbn unit
xsth01 sth00 vbn sth01 vss sg13_lv_nmos w=0.5u l=4u ng=1 $ vbn unit
xsth02 sth01 vbn sth02 vss sg13_lv_nmos w=0.5u l=4u ng=1 $ vbn unit
xsth03 sth02 vbn vss vss sg13_lv_nmos w=0.5u l=4u ng=1 $ vbn unit
xsth10 fth vbn sth10 vss sg13_lv_nmos w=0.5u l=4u ng=1 $ vbn unit
xsth11 sth10 vbn sth11 vss sg13_lv_nmos w=0.5u l=4u ng=1 $ vbn unit
xsth12 sth11 vbn sth12 vss sg13_lv_nmos w=0.5u l=4u ng=1 $ vbn unit
xsth13 sth12 vbn vss vss sg13_lv_nmos w=0.5u l=4u ng=1 $ vbn unit
xsth20 fth vbn sth20 vss sg13_lv_nmos w=0.5u l=4u ng=1 $ vbn unit
xsth21 sth20 vbn sth21 vss sg13_lv_nmos w=0.5u l=4u ng=1 $ vbn unit
xsth22 sth21 vbn sth22 vss sg13_lv_nmos w=0.5u l=4u ng=1 $ vbn unit
xsth23 sth22 vbn vss vss sg13_lv_nmos w=0.5u l=4u ng=1 $ vbn unit
xsth30 fth vbn sth30 vss sg13_lv_nmos w=0.5u l=4u ng=1 $ vbn unit
xsth31 sth30 vbn sth31 vss sg13_lv_nmos w=0.5u l=4u ng=1 $ vbn unit
xsth32 sth31 vbn sth32 vss sg13_lv_nmos w=0.5u l=4u ng=1 $ vbn unit
xsth33 sth32 vbn vss vss sg13_lv_nmos w=0.5u l=4u ng=1 $ vbn unit

* pair with mirror load
xtail1 tail vbp vdda vdda sg13_lv_pmos w=0.5u l=4u ng=1 $ vbp unit
xtail2 tail vbp vdda vdda sg13_lv_pmos w=0.5u l=4u ng=1 $ vbp unit
xp1 n1 fin tail tail sg13_lv_pmos w=2u l=1.5u ng=1 $ weak inversion, area against offset
xp2 n2 fth tail tail sg13_lv_pmos w=2u l=1.5u ng=1 $ matched to xp1
xl1 n1 n1 vss vss sg13_lv_nmos w=0.2u l=8u ng=1 $ gm/id 11, area against offset
xl2 n2 n1 vss vss sg13_lv_nmos w=0.2u l=8u ng=1 $ matched to xl1

* hysteresis
xph hyst fth tail tail sg13_lv_pmos w=0.3u l=4u ng=1 $ about 6 % of xp2 by w/l for about 3 mV; long rather than narrow, so that the share holds over corners
xhs n2 out hyst vss sg13_lv_nmos w=0.15u l=0.13u ng=1 $ minimum, closed while out is high

* gain stage, its clamp holds n2 near the trip point while in is below th
xg n3 n2 vss vss sg13_lv_nmos w=0.15u l=0.18u ng=1 $ short for a high trip point, so that xl2 stays saturated at fast
xgl1 n3 vbp gl vdda sg13_lv_pmos w=0.5u l=4u ng=1 $ vbp unit, two in series for 50 na
xgl2 gl vbp vdda vdda sg13_lv_pmos w=0.5u l=4u ng=1 $ vbp unit
xk tail n3 n2 vss sg13_lv_nmos w=0.15u l=2u ng=1 $ weak, so that n3 idles well above the slicer trip; fed from the tail, it costs no current

* slicer and output
xx n4 n3 vss vss sg13_lv_nmos w=0.3u l=0.18u ng=1 $ same density as xg, so its trip tracks the clamped n2
xxl n4 vbp vdda vdda sg13_lv_pmos w=0.5u l=4u ng=1 $ vbp unit
xxpd n4 pd vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 $ minimum, holds out low in power-down
xi1p n5 n4 vdda vdda sg13_lv_pmos w=0.3u l=0.13u ng=1 $ small gate on n4
xi1na n5 n4 i1 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 $ off in power-down, stacked minimum length leaks least
xi1nb i1 n4 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 $ stack
xi2p out n5 vdda vdda sg13_lv_pmos w=0.3u l=1u ng=1 $ off in power-down, l 1 for leakage
xi2n out n5 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 $ minimum

* estimated wiring, 1 ff a node: without it the regenerative nodes, at na currents, carry only
* junction charge and the transient solver loses its step at the switching edge
xwn2 n2 vss cparasitic c=1f
xwn3 n3 vss cparasitic c=1f
xwn4 n4 vss cparasitic c=1f
xwn5 n5 vss cparasitic c=1f
xwh hyst vss cparasitic c=1f
xwo out vss cparasitic c=1f

.ends comparator
