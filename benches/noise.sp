noise: output noise at shaped and the small-signal charge gain from a 100 e pulse
.include $ROOT/benches/fixture.inc
.include $ROOT/benches/pixel.inc
.include $ROOT/benches/counting.inc
.include $ROOT/benches/thresholds.inc
.include $ROOT/benches/steady.inc
.param kb=1.380649e-23

* shot noise of the 50 pa leakage: a resistor whose thermal noise is 2qI, ac-coupled so it carries no dc
rshot in nshot {2*kb*300.15/(q_e*50p)} tc1={1/300.15}
cshot nshot vss 1

* small-signal charge gain: 100 e
iq vss in pulse(0 {100*q_e/10n} 5u 0.1n 0.1n 9.9n 1)

.control
set wr_singlescale
set wr_vecnames
alter ileak ac = 1
noise v(shaped) ileak dec 40 10 1g
alter ileak ac = 0
setplot noise1
wrdata noise.txt onoise_spectrum
setplot const
save shaped
tran 2n 10u 0 10n
wrdata gain.txt v(shaped)
.endc
.end
