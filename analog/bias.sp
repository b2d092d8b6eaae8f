.subckt bias vdda vss pd precharge vbn vbnc vbp vbn_dac vbn_dach vrf
* an nmos at vgs = 0 leaks about 2 na at ff and 70 c whatever its length, so every
* path that is off in power-down is broken by an off pmos or a gate below its source

* control
xinvpd_p pdb pd vdda vdda sg13_lv_pmos w=0.15u l=1u $ off in power-down, low leak
xinvpd_n pdb pd vss vss sg13_lv_nmos w=0.15u l=0.5u $ minimum
xinvfe_p feb precharge vdda vdda sg13_lv_pmos w=0.15u l=1u $ off in power-down, low leak
xinvfe_n feb precharge vss vss sg13_lv_nmos w=0.15u l=0.5u $ minimum

* reference at three units, so that its own noise is a third of one unit's in the copies; gm
* of a unit near ln 8 / r, with r on rppd for a small spread over corners
xp1 nbc pb vdda vdda sg13_lv_pmos w=1.5u l=4u ng=3 $ three vbp units
xm1c nbc nbc nb vss sg13_lv_nmos w=1.5u l=1u ng=3 $ three vbnc units, put the cascode gate one vgs up
xm1 nb nb vss vss sg13_lv_nmos w=1.5u l=4u ng=3 $ three vbn units at 300 na
xp2 pb pb vdda vdda sg13_lv_pmos w=1.5u l=4u ng=3 $ three vbp units at 300 na
xp2sw pb2 pd pb vdda sg13_lv_pmos w=3u l=0.5u $ cuts the branch in power-down, drop taken by the cascode
xm2cas pb2 nbc m2d vss sg13_lv_nmos w=12u l=1u ng=24 $ 24 cascode units, m2d sits at vbn like m1
xm2a m2d nb ref vss sg13_lv_nmos w=1.5u l=4u ng=3 $ one of eight, ratio 8
xm2b m2d nb ref vss sg13_lv_nmos w=1.5u l=4u ng=3 $ one of eight, ratio 8
xm2c m2d nb ref vss sg13_lv_nmos w=1.5u l=4u ng=3 $ one of eight, ratio 8
xm2d m2d nb ref vss sg13_lv_nmos w=1.5u l=4u ng=3 $ one of eight, ratio 8
xm2e m2d nb ref vss sg13_lv_nmos w=1.5u l=4u ng=3 $ one of eight, ratio 8
xm2f m2d nb ref vss sg13_lv_nmos w=1.5u l=4u ng=3 $ one of eight, ratio 8
xm2g m2d nb ref vss sg13_lv_nmos w=1.5u l=4u ng=3 $ one of eight, ratio 8
xm2h m2d nb ref vss sg13_lv_nmos w=1.5u l=4u ng=3 $ one of eight, ratio 8
xr1 ref vss vss rppd w=0.5u l=50u b=9 $ about 0.26 mohm, 300 na at tt

* start-up, kicked by the rise of pdb after a supply ramp or power-down
xck pdb kick cap_cmim w=6u l=6u $ 54 ff against about 25 ff on kick
xkpd kick pd vss vss sg13_lv_nmos w=0.15u l=0.5u $ holds kick low in power-down
xkoff kick nb vss vss sg13_lv_nmos w=2u l=0.5u $ empties kick once nb is up
xst pb2 kick st vss sg13_lv_nmos w=0.15u l=8u $ long pull on pb, limits the overshoot
xst2 st kick vss vss sg13_lv_nmos w=0.15u l=8u $ long pull on pb, limits the overshoot

* output lines, buffered so that the pixel gate load stays off the reference loop
xp3 vbp vbp vdda vdda sg13_lv_pmos w=0.5u l=4u $ vbp unit diode
xp3sw n3d pd vbp vdda sg13_lv_pmos w=1u l=0.5u $ cuts the branch in power-down
xn3c n3d nbc n3 vss sg13_lv_nmos w=0.5u l=1u $ vbnc unit
xn3 n3 nb vss vss sg13_lv_nmos w=0.5u l=4u $ vbn unit, drain at vbn like m1
xp4 vbnc pb vdda vdda sg13_lv_pmos w=0.5u l=4u $ vbp unit
xm4c vbnc vbnc vbn vss sg13_lv_nmos w=0.5u l=1u $ vbnc unit diode
xm4 vbn vbn vss vss sg13_lv_nmos w=0.5u l=4u $ vbn unit diode
xpd1 d1 vbp vdda vdda sg13_lv_pmos w=0.5u l=4u $ five units in series, 20 na
xpd2 d2 vbp d1 vdda sg13_lv_pmos w=0.5u l=4u $ five units in series, 20 na
xpd3 d3 vbp d2 vdda sg13_lv_pmos w=0.5u l=4u $ five units in series, 20 na
xpd4 d4 vbp d3 vdda sg13_lv_pmos w=0.5u l=4u $ five units in series, 20 na
xpd5 vbn_dac vbp d4 vdda sg13_lv_pmos w=0.5u l=4u $ five units in series, 20 na
xnd vbn_dac vbn_dac vss vss sg13_lv_nmos w=1.5u l=8u ng=10 $ ten dac units at 2 na
xph1 h1 vbp vdda vdda sg13_lv_pmos w=0.5u l=4u $ five units in series, 20 na
xph2 h2 vbp h1 vdda sg13_lv_pmos w=0.5u l=4u $ five units in series, 20 na
xph3 h3 vbp h2 vdda sg13_lv_pmos w=0.5u l=4u $ five units in series, 20 na
xph4 h4 vbp h3 vdda sg13_lv_pmos w=0.5u l=4u $ five units in series, 20 na
xph5 vbn_dach vbp h4 vdda sg13_lv_pmos w=0.5u l=4u $ five units in series, 20 na
xndh vbn_dach vbn_dach vss vss sg13_lv_nmos w=0.75u l=8u ng=5 $ five dac units at 4 na, for the upper trim dac's twice larger step

* power-down clamps
xcnb nb pd vss vss sg13_lv_nmos w=0.3u l=0.5u $ clamp
xcnbc nbc pd vss vss sg13_lv_nmos w=0.3u l=0.5u $ clamp
xcpb pb pdb vdda vdda sg13_lv_pmos w=0.3u l=0.5u $ clamp
xcvbn vbn pd vss vss sg13_lv_nmos w=0.3u l=0.5u $ clamp
xcvbnc vbnc pd vss vss sg13_lv_nmos w=0.3u l=0.5u $ clamp
xcvbp vbp pdb vdda vdda sg13_lv_pmos w=0.3u l=0.5u $ clamp
xcdac vbn_dac pd vss vss sg13_lv_nmos w=0.3u l=0.5u $ clamp
xcdach vbn_dach pd vss vss sg13_lv_nmos w=0.3u l=0.5u $ clamp

* wake phase, wk high for about 0.8 us at tt after the fall of pd
xdly dly vbp vdda vdda sg13_lv_pmos w=0.5u l=4u $ vbp unit charges dly
xdlyc dly vss cap_cmim w=6u l=6u $ 54 ff
xdlypd dly pd vss vss sg13_lv_nmos w=0.15u l=0.5u $ clamp
xwk1 wk1 pd vdda vdda sg13_lv_pmos w=0.3u l=0.5u $ nor, low in power-down
xwk2 wk dly wk1 vdda sg13_lv_pmos w=0.3u l=0.5u $ nor, low in power-down
xwk3 wk pd vss vss sg13_lv_nmos w=0.15u l=0.5u $ nor, low in power-down
xwk4 wk dly vss vss sg13_lv_nmos w=0.15u l=0.5u $ nor, low in power-down
xwkb1 wkb1 pd vdda vdda sg13_lv_pmos w=0.3u l=0.5u $ nor, low in power-down
xwkb2 wkb wk wkb1 vdda sg13_lv_pmos w=0.3u l=0.5u $ nor, low in power-down
xwkb3 wkb pd vss vss sg13_lv_nmos w=0.15u l=0.5u $ nor, low in power-down
xwkb4 wkb wk vss vss sg13_lv_nmos w=0.15u l=0.5u $ nor, low in power-down
xwwk wk vss cparasitic c=1f $ estimated wiring of the wake-phase gates
xwwkb wkb vss cparasitic c=1f $ wiring
xwwk1 wk1 vss cparasitic c=1f $ wiring
xwwkb1 wkb1 vss cparasitic c=1f $ wiring

* rf sink bias; the sinks copy the diode at equal drain voltage, which matters at ff
* where the diode is below 4 ut
xps1 s1 pb vdda vdda sg13_lv_pmos w=0.5u l=3.7u $ two in series, about 52 na, trimmed for 28 mohm
xps2 rz pb s1 vdda sg13_lv_pmos w=0.5u l=3.7u $ two in series, about 52 na, trimmed for 28 mohm
xnzc rz rz rs vss sg13_lv_nmos w=1.65u l=8u ng=11 $ cascode diode, same fingers as xns
xns rs rs vss vss sg13_lv_nmos w=1.65u l=8u ng=11 $ eleven fingers at 4.7 na

* input replica, eight fingers of the input device at its density, for an eighth of one
* finger's mismatch in rf
xin din inr vdda vdda sg13_lv_pmos w=4u l=0.5u ng=8 $ eight fingers of the input device
xinsw inr pd din vdda sg13_lv_pmos w=4u l=1u ng=4 $ cuts the fingers in power-down
xinf1 inr nbc inf vss sg13_lv_nmos w=3.5u l=1u ng=7 $ seven vbnc units
xinf2 inf nb vss vss sg13_lv_nmos w=3.5u l=4u ng=7 $ seven vbn units, 700 na with the steered 100 na below
xinpd inr pd vss vss sg13_lv_nmos w=0.15u l=0.5u $ clamp

* rf replica; in power-down nothing drives vrf
xrf vrf vrf inr vdda sg13_lv_pmos w=0.6u l=8u $ same device as rf, 4.8 um2 for its match
xrfc1 vrf rz rfc1 vss sg13_lv_nmos w=0.15u l=8u $ cascode, five fingers in series
xrfc2 rfc1 rz rfc2 vss sg13_lv_nmos w=0.15u l=8u $ cascode, five fingers in series
xrfc3 rfc2 rz rfc3 vss sg13_lv_nmos w=0.15u l=8u $ cascode, five fingers in series
xrfc4 rfc3 rz rfc4 vss sg13_lv_nmos w=0.15u l=8u $ cascode, five fingers in series
xrfc5 rfc4 rz rfs vss sg13_lv_nmos w=0.15u l=8u $ cascode, five fingers in series
xrfs1 rfs rs rfs1 vss sg13_lv_nmos w=0.3u l=8u ng=2 $ two wide, ten in series, 0.93 na; four times the area of one column of five
xrfs2 rfs1 rs rfs2 vss sg13_lv_nmos w=0.3u l=8u ng=2 $ two wide, ten in series, 0.93 na; four times the area of one column of five
xrfs3 rfs2 rs rfs3 vss sg13_lv_nmos w=0.3u l=8u ng=2 $ two wide, ten in series, 0.93 na; four times the area of one column of five
xrfs4 rfs3 rs rfs4 vss sg13_lv_nmos w=0.3u l=8u ng=2 $ two wide, ten in series, 0.93 na; four times the area of one column of five
xrfs5 rfs4 rs rfs5 vss sg13_lv_nmos w=0.3u l=8u ng=2 $ two wide, ten in series, 0.93 na; four times the area of one column of five
xrfs6 rfs5 rs rfs6 vss sg13_lv_nmos w=0.3u l=8u ng=2 $ two wide, ten in series, 0.93 na; four times the area of one column of five
xrfs7 rfs6 rs rfs7 vss sg13_lv_nmos w=0.3u l=8u ng=2 $ two wide, ten in series, 0.93 na; four times the area of one column of five
xrfs8 rfs7 rs rfs8 vss sg13_lv_nmos w=0.3u l=8u ng=2 $ two wide, ten in series, 0.93 na; four times the area of one column of five
xrfs9 rfs8 rs rfs9 vss sg13_lv_nmos w=0.3u l=8u ng=2 $ two wide, ten in series, 0.93 na; four times the area of one column of five
xrfs10 rfs9 rs vss vss sg13_lv_nmos w=0.3u l=8u ng=2 $ two wide, ten in series, 0.93 na; four times the area of one column of five
xcrf vrf vss cap_cmim w=8u l=8u $ 96 ff against csa_out and switch charge

* precharge copies, joined to vrf while precharge is high
xpre pre pre inr vdda sg13_lv_pmos w=15.6u l=4u ng=26 $ copies at rf's width and half its length; 26 rather than 25 for the replica's vgs, 1.3 mv lower at the shorter length
xxfer vrf precharge pre vss sg13_lv_nmos w=0.15u l=0.5u $ minimum charge
xxdum vrf feb vrf vss sg13_lv_nmos w=0.15u l=0.25u $ dummy, half the channel of xxfer; no current path

* the finger's 100 na come from two half-unit sinks that are steered to the copies and never
* switched off, so the finger, the core and the lines see no step at either edge. both on
* the copies (wk) put vrf at twice the density, 20 to 40 mv below its final value from any
* start; one (precharge) holds the copies at the replica's density until the hand-over
xpra pre precharge prs vss sg13_lv_nmos w=0.3u l=0.5u $ steering
xprb inr feb prs vss sg13_lv_nmos w=0.3u l=0.5u $ steering
xprc prs nbc prc vss sg13_lv_nmos w=0.5u l=1u $ vbnc unit
xpr1 prc nb pr1 vss sg13_lv_nmos w=0.5u l=4u $ two units in series, 50 na
xpr2 pr1 nb vss vss sg13_lv_nmos w=0.5u l=4u $ two units in series, 50 na
xwka pre wk wks vss sg13_lv_nmos w=0.3u l=0.5u $ steering
xwkb inr wkb wks vss sg13_lv_nmos w=0.3u l=0.5u $ steering
xwkc wks nbc wkc vss sg13_lv_nmos w=0.5u l=1u $ vbnc unit
xwk5 wkc nb wk6 vss sg13_lv_nmos w=0.5u l=4u $ two units in series, 50 na
xwk6 wk6 nb vss vss sg13_lv_nmos w=0.5u l=4u $ two units in series, 50 na

.ends bias
