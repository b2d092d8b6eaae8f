* supplies ramped from 0 in 1 us, so that every transient starts from a powered-down chip and its
* operating point is trivial
vdda vdda 0 pwl(0 0 1u {vdd})
vddd vddd 0 pwl(0 0 1u {vdd})
