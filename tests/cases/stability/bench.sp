* run at tt
v1 shaped 0 dc 0.65
r1 shaped in 1k
r2 in 0 1k
.control
op
.endc
.end
