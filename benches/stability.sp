stability: loop gains by double injection at each loop's pair of ports
.include $ROOT/benches/fixture.inc
.include $ROOT/benches/counting.inc
.include $ROOT/benches/thresholds.inc
.include $ROOT/benches/steady.inc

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

.control
set wr_singlescale
set wr_vecnames
foreach mode 0 1
  alter vfast dc = 0
  if $mode = 1
    alter vfast dc = 1
  end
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
      wrdata loop_{$mode}_{$load}_{$kind}.txt vr vi ir ii
      destroy
    end
  end
end
.endc
.end
