* the noise bench, shared by the whole channel (noise.sp) and the drawn core (core_noise.sp)
.include $ROOT/benches/fixture.inc
.include $ROOT/benches/pixel.inc
.include $ROOT/benches/counting.inc
.include $ROOT/benches/thresholds.inc
.param kb=1.380649e-23

* wake of ramp.inc and release.inc, with the counting levels as dc values
vdda vdda 0 dc {vdd} pwl(0 0 1u {vdd})
vddd vddd 0 dc {vdd} pwl(0 0 1u {vdd})
vfe fe_reset_in 0 dc 0 pwl(0 0 1u {vdd} 3u {vdd} 3.001u 0)
vcr csa_reset_in 0 dc 0 pwl(0 0 1u {vdd} 6u {vdd} 6.001u 0)
vps preset_in 0 dc 0 pwl(0 0 1u {vdd} 4.5u {vdd} 4.501u 0)
xbfe fe_reset fe_reset_in vddd vss sg13g2_buf_1
xbcr csa_reset csa_reset_in vddd vss sg13g2_buf_1
xbps preset preset_in vddd vss sg13g2_buf_1

* restorer hold, a bench instrument as in the stability bench: in dc it holds vint - oa where the
* wake left it, since the integrator has no dc solution of its own; low-passed at 1e6 s, it adds
* nothing to the ac and noise analyses
ehold hold_in 0 xpixel.xblr.vint xpixel.xblr.oa 1
rhold hold_in hold_lp 1meg
chold hold_lp 0 1
vhold hold_ref 0 dc 0
ghold 0 sum hold_lp hold_ref 10n

* shot noise of the 50 pa leakage: a resistor whose thermal noise is 2qI, its far end copying in,
* so that it carries no current of its own in the wake or the ac
eshot nshot 0 in 0 1
rshot in nshot {2*kb*300.15/(q_e*50p)} tc1={1/300.15}

* small-signal charge gain: 100 e at 20 us, at the end of the wake
iq vss in pulse(0 {100*q_e/10n} 20u 0.1n 0.1n 9.9n 1)

* run the wake and the gain pulse first, then solve the dc and the noise in a copy of this deck
* that takes the wake's last point as nodesets, as the stability bench does
.control
set wr_singlescale
set wr_vecnames
if $?noise_ac
  alter vhold dc = $hold_offset
  optran 1 0 0 0 1e-6 0
  op
  if $sim_status <> 0
    echo "Error: noise: no operating point from the wake's nodesets"
    quit 1
  end
  alter ileak ac = 1
  noise v(shaped) ileak dec 20 10 1g 1
  if $sim_status <> 0
    echo "Error: noise: the noise analysis failed"
    quit 1
  end
  alter ileak ac = 0
  setplot noise2
  print all > contributions.txt
  setplot noise1
  wrdata noise.txt onoise_spectrum
else
  tran 2n 25u 19.5u 10n
  if $sim_status <> 0
    echo "Error: noise: the wake transient failed"
    quit 1
  end
  wrdata gain.txt v(shaped)
  wrdata wake.txt allv
  let hold = v(xpixel.xblr.vint)[length(time) - 1] - v(xpixel.xblr.oa)[length(time) - 1]
  set hold_offset = "$&hold"
  shell python3 $ROOT/benches/post_stability.py nodesets wake.txt ac.cir xpixel.xblr.qa xpixel.xblr.qb xpixel.xblr.qn
  set noise_ac
  source ac.cir
end
.endc
