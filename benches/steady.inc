* supplies at their corner value
vdda vdda 0 {vdd}
vddd vddd 0 {vdd}

* counting mode for dc, ac and noise analyses
xbfe fe_reset logic_low vddd vss sg13g2_buf_1
xbcr csa_reset logic_low vddd vss sg13g2_buf_1
xbps preset logic_low vddd vss sg13g2_buf_1

* the summing node's dc is set by a restorer of a few pA, so a cold operating point can land
* in a state the circuit never reaches from its wake sequence. This bench-side servo (ideal,
* not part of the macro) holds the baseline at vbl for the operating point; its control is
* low-passed at 1e6 s, so it adds nothing to the ac or noise analyses. 1 na/v holds shaped
* within 0.1 mv of vbl; at 1 ua/v newton failed at slow.
eservo servo_in 0 shaped 0 1
rservo servo_in servo_lp 1meg
cservo servo_lp 0 1
gservo 0 sum servo_lp vbl 1n
