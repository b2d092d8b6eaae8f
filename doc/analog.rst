Analog chain
============

The analog chain turns the charge of one photon into a pulse on ``shaped`` and compares it
with two thresholds. It is made of seven blocks, one a file under ``analog/``, and the top
``pixel_analog``, which adds estimated wire loads (the kit's ``cparasitic``) on every net. The
benches include ``pixel_analog``; the leaf blocks are the listed cells.

Operation
---------

Holes from the sensor are integrated on Cf (5 fF) by the charge amplifier (CSA). Its output
falls by Q/Cf and returns through Rf, a PMOS of about 28 MΩ whose source is the CSA input, so
a large pulse saturates Rf's current near UT/Rf and the output returns at a near-constant
current. Rf·Cf is the CR of the shaping. The shaper is a charge amplifier with Cc (45 fF) in
and Ch (15 fF) alone in feedback, flat at Cc/Ch = 3; its closed-loop bandwidth with the load
CL is the first RC, and Rp·Cp after it the second. The restorer holds the shaper's output
baseline at ``vbl``. Two comparators behind NMOS source followers compare ``shaped`` with
``vthl`` and ``vthh``; a 4-bit current-steering DAC on each pair of follower outputs trims the
threshold.

The restorer has three modes, set by the logic:

=========================== =================================================================
Mode                        Action
=========================== =================================================================
fast restore (fe_reset)     the shaper follows its input; Ch's plate and CL are held at vbl
window (blr_fast, blr_up)   preamplifier and transconductor into the summing node, 6 nA tail,
                            loop time constant about 2 us
counting                    the same at a 2 nA tail, loop time constant about 6 us
=========================== =================================================================

In every mode but the fast restore, a preamplifier with a gain of about 5 drives a
transconductor whose output is divided by 64 in equal fingers. The drive therefore saturates
at about 15 mV of baseline error, so a large pulse pulls the baseline no harder than a small
error does, and a train of pulses shifts it by a few millivolts only.

Wake sequence
-------------

================= ======================================================================
From pd's fall    Event
================= ======================================================================
0 to 1.2 us       reference starts; the Rf gate precharge lands vrf just below its value
3.0 us            fe_reset falls: the Rf gate precharge stops and the shaper is released
                  onto vbl, while the CSA is still held in reset
6.0 us            blr_fast falls: the CSA reset opens; the restorer's window mode clears
                  the CSA's small dc step
12.8 us           armed: the restorer counts at its slow rate, the comparators count
================= ======================================================================

The shaper is released before the CSA on purpose. Any charge that the release pushes through
Cc into a CSA that is not in reset lands on Cf and comes back through Rf over microseconds,
three times larger at the shaper's output; with the CSA in reset it is absorbed at once. A
photon that arrives while the CSA is in reset is absorbed the same way.

Ports of pixel_analog
---------------------

================================== ========= =============================================
Port                               Direction Function
================================== ========= =============================================
vdda, vss                          supply    1.2 V analog supply and ground
in                                 in        sensor bump
inj                                in        calibration step into Cinj (2.1 fF)
vbl                                in        baseline reference, 0.60 to 0.70 V
vthl, vthh                         in        lower and upper thresholds
tl0..tl3, th0..th3                 in        trim codes, offset binary (code 15 puts all units on the signal side)
pd                                 in        pd_analog from the logic, high powers the chain down
fe_reset, blr_fast, blr_up         in        wake sequence from the logic
hit_l, hit_h                       out       comparator outputs, high while shaped is above the threshold
gate/in, csa_x/csa_xg, sumg/sum,   inout     loop joints: the CSA, CSA booster, shaper, shaper
sh_yg/sh_y, blr_in/shaped                    booster and restorer loops close through these pairs;
                                             the benches join them, the stability bench breaks them
================================== ========= =============================================

Bias lines
----------

The bias block makes every current from a beta-multiplier reference on rhigh, so gm tracks
1/R and the time constants track rhigh × cap_cmim. Each line is defined by a unit device:

======= ========================================== ================
Line    Unit                                       Current at tt
======= ========================================== ================
vbn     sg13_lv_nmos 0.5/4 um, source at vss       100 nA
vbnc    sg13_lv_nmos 0.5/1 um, cascode on the vbn unit
vbp     sg13_lv_pmos 0.5/4 um, source at vdda      100 nA
vbn_dac sg13_lv_nmos 0.15/8 um, source at vss      2 nA
vrf     gate of Rf, from a replica of the input finger and of Rf
======= ========================================== ================

In power-down, vbn, vbnc and vbn_dac go to vss and vbp to vdda; vrf is left to its leakage and
brought back by the precharge.
