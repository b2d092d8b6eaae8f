Analog chain
============

The analog chain turns the charge of one photon into a pulse on ``shaped`` and compares it
with two thresholds. Each block is one file under ``analog/`` (bias, csa, shaper, blr,
comparator, trim_dac and trim_unit). The charge amplifier (CSA) and the shaper together form
the core (``analog/core.sp``), which is drawn and extracted as a leaf cell. The top
``pixel_analog`` joins the core with the bias block, the restorer, two comparators and two
trim DACs, and adds estimated wire loads (the kit's ``cparasitic``) on the nets outside the
core. The benches include ``pixel_analog``.

Operation
---------

Holes from the sensor are integrated on Cf by the CSA, a PMOS input device with a regulated
cascode. Cf is made of 2.5 units of Cinj (two units in parallel and a series pair, about
5.4 fF), so the calibration charge follows the feedback capacitance. The CSA output falls by
Q/Cf and returns through Rf, a PMOS of about 28 MΩ whose source is the CSA input, so a large
pulse saturates Rf's current near UT/Rf and the output returns at a near-constant current.
Rf·Cf is the CR of the shaping. A PMOS switch across Cf, with a dummy of half its size, holds
the CSA in reset while ``csa_reset`` is high.

The shaper is a charge amplifier with Cc (45 fF) in and Ch (15 fF) alone in feedback, flat at
Cc/Ch = 3. Its NMOS input device has a regulated cascode and drives the load CL (123 fF). The
closed-loop bandwidth with CL is the first RC, and Rp (1.36 MΩ on rhigh) with Cp (55 fF, plus
about 25 fF of comparator and restorer inputs) is the second. There is no resistor across
Ch, because the restorer is the shaper's dc path.

Two comparators compare ``shaped`` with ``vthl`` and ``vthh``. Each sees the signal and its
threshold through a matched pair of NMOS source followers (``fin`` and ``fth``) and has about
3 mV of hysteresis. A 4-bit DAC of 15 equal units trims each threshold. Every unit steers its
current to ``fin`` or ``fth`` according to its bit, so code 15 puts all units on the signal
side and code 8 is the middle of the range. The upper DAC runs on ``vbn_dach`` at twice the
unit current of the lower DAC, so its step is twice as large. In power-down both comparator
outputs are held low.

Baseline restorer
-----------------

The restorer holds the shaper's output baseline at ``vbl`` by feeding the shaper's summing
node. A preamplifier with a gain of about 5 (a differential pair with a cross-coupled load)
compares ``shaped`` with ``vbl``. Its drive clips at about 15 mV of error, so a large pulse
pulls the loop no harder than a small error does. The preamplifier drives an OTA on a 2 nA
tail that integrates onto Cint (100 fF). The integrator node ``vint`` reaches the summing node
in two ways:

* through Cr (4 fF), the proportional path, which gives the loop a time constant of about
  2.5 us with Ch
* through a dc transconductor that compares ``vint`` with the OTA's mirror node ``oa`` and
  whose output is divided by 48 in equal fingers

The dc path supplies the summing node's leakage, up to about 5 pA either way, and keeps
``vint`` near ``oa`` so that both halves of the OTA see the same drain voltage. Its mirrors are
thick-oxide devices, because a thin-oxide NMOS at zero gate voltage leaks far more than that
current at ff and 70 °C.

The restorer has three states:

========= ================================ =====================================================
State     Condition                        Action
========= ================================ =====================================================
preset    ``preset`` high                  The shaper's output is joined to its summing node,
                                           Ch's plate is held at vbl, and ``vint`` is held at
                                           ``oa``.
hold      about 3 us from each rise of     The OTA's output is steered onto ``oa``, and
          ``hit_l``, and after ``preset``  ``vint`` stays on Cint.
          falls
integrate otherwise                        The OTA integrates the preamplified error onto
                                           Cint.
========= ================================ =====================================================

The hold has a fixed length from the rise of ``hit_l``, however long ``hit_l`` stays high, so
a baseline stuck above ``vthl`` cannot stop the restorer. The preamplifier's output pole, near
0.3 us, delays the edge of a pulse past the start of the hold, and the hold lets the
preamplifier recover from the pulse without the integrator following it. The hold's timing
node is kept charged while ``preset`` is high, so a hold also follows the release of the
preset.

When ``preset`` falls, Ch's plate lets go of ``vbl`` first, the follower switch opens one gate
later, and Ch returns to the output two gates after that. The summing node keeps the charge
that puts the output at ``vbl``. The follower switch is a T-switch whose middle node is held at
the output while it is off, so the device on the summing node sees a negative gate-source
voltage, and a dummy takes back its channel charge.

Wake sequence
-------------

The logic drives the wake from its 10 MHz clock, counting rising edges from the fall of
``pd``.

================= ======== ==============================================================
From pd's fall    clk edge Event
================= ======== ==============================================================
0 to 0.8 us                The reference starts, and the wake phase of the Rf gate
                           precharge (about 0.8 us at tt) puts vrf just below its final
                           value.
3.0 us            30       ``fe_reset`` falls and the precharge copies are cut off from
                           vrf.
4.5 us            45       ``preset`` falls. The shaper and the restorer are released
                           onto vbl while the CSA is still held in reset, and the
                           restorer starts in its hold.
6.0 us            60       ``csa_reset`` falls. The CSA is released, and the restorer
                           clears the CSA's small dc step.
12.8 us           128      ``armed`` rises in the logic, which counts from edge 136
                           (13.6 us).
================= ======== ==============================================================

The shaper is released before the CSA on purpose. Any charge that the release pushes through
Cc into a CSA that is not in reset lands on Cf and comes back through Rf over microseconds,
three times larger at the shaper's output. With the CSA in reset it is absorbed at once. A photon that arrives while the CSA is in reset
is absorbed the same way.

Ports of pixel_analog
---------------------

================================== ========= =============================================
Port                               Direction Function
================================== ========= =============================================
vdda, vss                          supply    1.2 V analog supply and ground
in                                 in        sensor bump
inj                                in        calibration step into Cinj (one MIM unit,
                                             about 2.2 fF, and 0.15 fF drawn beside it)
vbl                                in        baseline reference, 0.60 to 0.70 V
vthl, vthh                         in        lower and upper thresholds
tl0..tl3, th0..th3                 in        trim codes, offset binary (code 15 puts all
                                             units on the signal side)
pd                                 in        pd_analog from the logic, high powers the
                                             chain down
fe_reset                           in        high for the Rf gate precharge
preset                             in        high to preset the shaper and the restorer
                                             to vbl
csa_reset                          in        high holds the CSA in reset
hit_l, hit_h                       out       comparator outputs, high while shaped is
                                             above the threshold
gate/in, csa_x/csa_xg, sumg/sum,   inout     loop joints of the CSA, the CSA booster, the
sh_yg/sh_y, blr_in/shaped                    shaper, the shaper booster and the restorer.
                                             The benches join each pair, and the
                                             stability bench breaks them.
================================== ========= =============================================

Bias lines
----------

The bias block makes every current from a beta-multiplier reference whose resistor is an
rppd device (``xr1``, about 0.26 MΩ for 300 nA at tt). The reference runs at three units, so
its own noise in the copies is a third of one unit's. The gm of a unit follows 1/R of rppd,
so Rf·Cf and the shaper's active pole follow rppd × cap_cmim, while the passive pole Rp·Cp
follows rhigh × cap_cmim. A start-up circuit kicks the reference at the rise of the inverted
``pd`` after a supply ramp or a power-down. Unit buffers drive the lines, so the pixel's gate load stays
outside the reference loop. Each line is defined by a unit device:

======== ============================================= ================
Line     Unit                                          Current at tt
======== ============================================= ================
vbn      sg13_lv_nmos 0.5/4 um, source at vss          100 nA
vbnc     sg13_lv_nmos 0.5/1 um, cascode on the vbn
         unit
vbp      sg13_lv_pmos 0.5/4 um, source at vdda         100 nA
vbn_dac  sg13_lv_nmos 0.15/8 um, source at vss         2 nA
vbn_dach sg13_lv_nmos 0.15/8 um, source at vss, for    4 nA
         the upper trim DAC only
vrf      gate of Rf, from a diode-connected Rf         0.93 nA in the
         replica whose source sits on a replica of     Rf replica
         eight input fingers
======== ============================================= ================

The Rf gate precharge joins vrf to 26 diode-connected devices at Rf's width and half its
length while ``fe_reset`` is high; they carry the current of 50 replicas at the replica's
density and charge as fast as copies of the earlier 0.3/4 um Rf did. The input
replica's 100 nA share comes from two half-unit sinks that are steered between the replica
and the copies and never switched off, so the input replica, the core and the lines see no
step at either edge. During the wake phase both sinks feed the copies, which puts vrf at
twice the replica's density, 20 to 40 mV below its final value from any start. For the rest
of the precharge one sink holds the copies at the replica's density until ``fe_reset``
falls. A 96 fF capacitor on vrf and a half-channel dummy on the transfer switch keep the
hand-over step small.

In power-down, vbn, vbnc, vbn_dac and vbn_dach go to vss and vbp to vdda. Nothing drives vrf
then, so it is left to its leakage and brought back by the precharge at the next wake.

Core layout
-----------

The core contains the CSA and the shaper with Rp, Cp and CL.
``layout/core.py`` draws it with gdstk from the kit's PCells, at the device sizes of
``analog/csa.sp`` and ``analog/shaper.sp``, into ``build/gds/core.gds`` (``make layout``). Cf
and Cinj are drawn from the same MIM unit, and Cinj is placed apart from the input's landing
with a grounded metal5 strip between. The sign-off runs use the extracted core with its
parasitic capacitances in place of ``analog/core.sp``, and the other blocks from their
schematics. ``make layout-plot`` redraws the picture below.

.. image:: core_layout.png

Noise by block
--------------

The noise bench runs ``.noise`` at the comparator input about the operating point that a
wake reaches, with the 100 fF sensor and its 50 pA, and divides the output noise by the
charge gain of a 100 e pulse. Each block's share of the output noise power is the sum of
its devices' contributions. The table comes from ``signoff sim signoff/sabcountpixel.toml
noise`` on commit 58a814d, with the core extracted and the other blocks from their
schematics, and from the crossing runs of ``make crossings`` (see the corners page).

=============== ====== ====== ====== =========== ========== ====== ======
Figure          tt     slow   fast   ss_cold_low ff_hot_low ss_bcs ff_wcs
=============== ====== ====== ====== =========== ========== ====== ======
ENC (e)         147.8  141.4  150.8  134.0       160.4      127.0  170.8
gain (uV/e)     23.8   21.6   26.9   24.0        23.4       26.9   21.5
core (%)        54.4   52.4   56.8   53.4        55.3       54.9   53.7
bias (%)        39.0   40.8   36.7   39.8        38.2       38.4   39.8
restorer (%)    0.41   0.36   0.55   0.38        0.54       0.39   0.54
comparators (%) 0.92   0.72   1.16   0.84        0.96       1.04   0.80
trim DACs (%)   0.09   0.07   0.09   0.08        0.10       0.08   0.09
sensor (%)      0.69   0.97   0.50   0.86        0.57       0.76   0.63
=============== ====== ====== ====== =========== ========== ====== ======

The core's share holds the input device, Rf and the CSA's sink, and the sensor's share is
the shot noise of its leakage.
