rc step: 1 us time constant driven by a pwl source
vin in 0 pwl(0 0 1n 1)
r1 in out 1meg
c1 out 0 1p
.save v(out) v(in)
.end
