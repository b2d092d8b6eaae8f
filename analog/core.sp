.include csa.sp
.include shaper.sp

.subckt core vdda vss pd reset vbn vbnc vbp vrf in gate inj csa_out x xg sum sumg top out cl shaped y yg
xcsa vdda vss pd reset vbn vbnc vrf in gate inj csa_out x xg csa
xshaper vdda vss vbp csa_out sum sumg top out cl shaped y yg shaper
.ends core
