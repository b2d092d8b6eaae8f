stability: loop gains by double injection at each loop's pair of ports, about the wake's operating point
.include $ROOT/benches/fixture.inc
.include $ROOT/benches/counting.inc
.include $ROOT/benches/thresholds.inc

* wake of ramp.inc and release.inc, with the counting levels as dc values
vdda vdda 0 dc {vdd} pwl(0 0 1u {vdd})
vddd vddd 0 dc {vdd} pwl(0 0 1u {vdd})
vfe fe_reset_in 0 dc 0 pwl(0 0 1u {vdd} 3u {vdd} 3.001u 0)
vcr csa_reset_in 0 dc 0 pwl(0 0 1u {vdd} 6u {vdd} 6.001u 0)
vps preset_in 0 dc 0 pwl(0 0 1u {vdd} 4.5u {vdd} 4.501u 0)
xbfe fe_reset fe_reset_in vddd vss sg13g2_buf_1
xbcr csa_reset csa_reset_in vddd vss sg13g2_buf_1
xbps preset preset_in vddd vss sg13g2_buf_1

* restorer hold, a bench instrument: in dc it holds vint - oa where the wake left it, since the
* integrator has no dc solution of its own (at fast the dc transconductor cannot sink what flows
* into sum). Low-passed at 1e6 s, it adds nothing to the ac and carries nothing in the wake.
ehold hold_in 0 xpixel.xblr.vint xpixel.xblr.oa 1
rhold hold_in hold_lp 1meg
chold hold_lp 0 1
vhold hold_ref 0 dc 0
ghold 0 sum hold_lp hold_ref 10n

* every loop is closed through a probe pair: vprobe from load to driver, iprobe into the load
xpixel vdda vss in inj vbl vthl vthh tl0 tl1 tl2 tl3 th0 th1 th2 th3
+ pd_analog fe_reset preset csa_reset hit_l hit_h
+ gate csa_x csa_xg sum sumg sh_y sh_yg shaped blr_in pixel_analog
vp_gate gate in dc 0 ac 0
ip_gate 0 gate dc 0 ac 0
vp_csa_xg csa_xg csa_x dc 0 ac 0
ip_csa_xg 0 csa_xg dc 0 ac 0
vp_sumg sumg sum dc 0 ac 0
ip_sumg 0 sumg dc 0 ac 0
vp_sh_yg sh_yg sh_y dc 0 ac 0
ip_sh_yg 0 sh_yg dc 0 ac 0
vp_blr_in blr_in shaped dc 0 ac 0
ip_blr_in 0 blr_in dc 0 ac 0

* run the wake first, then solve the dc and the loops in a copy of this deck that takes the
* wake's last point as nodesets: a cold operating point does not converge at any corner, and a
* transient op leaves the bias off. qa is left out, as its gate charges at fA and is still far
* from its dc value after the wake.
.control
set wr_singlescale
set wr_vecnames
if $?stability_ac
  alter vhold dc = $hold_offset
  * newton from the nodesets alone, with no fallback, and up to 1000 iterations in place of 100
  option itl1=1000
  optran 1 0 0 0 1e-6 0
  op
  if $sim_status <> 0
    echo "Error: stability: no operating point from the wake's nodesets"
    quit 1
  end
  wrdata op.txt v(shaped) v(in) v(xpixel.csa_out) v(xpixel.out) v(sum) v(xpixel.xblr.vint) v(xpixel.xblr.oa) v(xpixel.vbn) v(xpixel.vbp) v(xpixel.vrf) v(xpixel.xblr.hn) v(hit_l) v(hit_h)
  destroy
  foreach load gate csa_xg sumg sh_yg blr_in
    foreach kind v i
      alter vp_gate ac = 0
      alter vp_csa_xg ac = 0
      alter vp_sumg ac = 0
      alter vp_sh_yg ac = 0
      alter vp_blr_in ac = 0
      alter ip_gate ac = 0
      alter ip_csa_xg ac = 0
      alter ip_sumg ac = 0
      alter ip_sh_yg ac = 0
      alter ip_blr_in ac = 0
      alter {$kind}p_{$load} ac = 1
      ac dec 20 1 10g
      let vr = real(v($load))
      let vi = imag(v($load))
      let ir = real(i(vp_$load))
      let ii = imag(i(vp_$load))
      wrdata loop_{$load}_{$kind}.txt vr vi ir ii
      destroy
    end
  end
else
  tran 2n 20u 19.5u 10n
  if $sim_status <> 0
    echo "Error: stability: the wake transient failed"
    quit 1
  end
  wrdata wake.txt allv
  let hold = v(xpixel.xblr.vint)[length(time) - 1] - v(xpixel.xblr.oa)[length(time) - 1]
  set hold_offset = "$&hold"
  shell python3 $ROOT/benches/post_stability.py nodesets wake.txt ac.cir xpixel.xblr.qa xpixel.xblr.qb xpixel.xblr.qn
  set stability_ac
  source ac.cir
end
.endc
.end
