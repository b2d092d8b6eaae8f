sabcountpixel datasheet
=======================

sabcountpixel is a hard macro for IHP SG13G2 (sg13_lv devices, 1.2 V): one pixel channel of
a hybrid X-ray photon-counting detector. Charge from a bump-bonded sensor is integrated by a
regulated-cascode charge amplifier (CSA) with an active PMOS feedback resistor Rf, shaped
CR-RC², held on its baseline by a restorer and compared with two trimmed thresholds. A pulse
between the thresholds adds one count to a 12-bit counter that is read out serially. The
analog chain powers down between frames and wakes in a fixed sequence driven by the clock.

::

    sensor ── in ─> CSA ─> Cc ─> shaper ─> Rp/Cp ─> shaped ─┬─> comparator L ─> hit_l ─┐
    inj ─ Cinj ─┘   Cf ‖ Rf      Ch, CL        ^              └─> comparator H ─> hit_h ─┤
                                 restorer ─────┘ (vbl)           trim DACs L, H          │
    bias: reference on rppd, Rf gate replica          pixel logic: wake, window, count <─┘
                                                      clk rst_n pd read sin ─> sout

The blocks are described in ``doc/analog.rst`` and ``doc/logic.rst``.

Pins
----

========================== ========= ==========================================================
Pin                        Direction Function
========================== ========= ==========================================================
vdda, vddd, vss            supply    analog and logic supplies, 1.2 V (1.08 to 1.32 V), ground
in                         in        sensor bump, holes into the CSA (100 fF, 50 pA bench sensor)
inj                        in        calibration step into Cinj, about 2.3 fF as drawn
vbl                        in        baseline reference, 0.60 to 0.70 V
vthl, vthh                 in        lower and upper threshold voltages
tl0..tl3, th0..th3         in        4-bit trim codes of the lower and upper thresholds, offset
                                     binary with code 8 at the middle of the range
clk                        in        10 MHz, runs from the fall of pd until the window opens
                                     (13.6 us) and during a read
rst_n                      in        low clears the counter, the wake timer and the window
pd                         in        high powers the analog chain down and selects the read-out
read                       in        shift enable, together with pd
sin                        in        serial input from the next pixel of the column
sout                       out       serial output, the counter's most significant bit
========================== ========= ==========================================================

Operating modes
---------------

Power-down (pd high)
  The analog chain is off once the logic has disarmed (pd_analog = pd and not armed). The
  count is kept. With read high the counter is a shift register on clk, MSB first on sout.

Wake (pd falls)
  The logic counts rising edges of clk and releases the chain in a fixed order. The window
  opens at 13.6 us. At slow the baseline is then not yet within 2 mV of its final value
  (wake_settle, 13.9 us in the CI run of fe73d14 with the core extracted, in signoff/pending).

  ========== ======== ================================================================
  Edge       Time     Event
  ========== ======== ================================================================
  30         3.0 us   fe_reset falls, the Rf gate precharge ends
  45         4.5 us   preset falls, the shaper and the restorer are released onto vbl
  60         6.0 us   csa_reset falls, the CSA is released
  128        12.8 us  armed rises, the blank starts
  136        13.6 us  the window opens, clk may stop
  ========== ======== ================================================================

Counting (window open)
  No clock runs. A pulse whose hit_l rises in the window and whose hit_h stays low adds one
  count on the fall of hit_l. A pulse that crosses the upper threshold adds none.

Read-out (pd and read high)
  Every rising edge of clk shifts the count one place towards sout and loads sin. A column
  of N pixels chained sout to sin is read in 12 N edges.

Results
-------

Figures from the CI run of commit fe73d14 on a clean clone (``signoff run
signoff/sabcountpixel.toml`` inside ``.ci/run``) at tt (1.2 V, 27 °C), slow (ss, 1.08 V,
-20 °C) and fast (ff, 1.32 V, 70 °C). In the origin column, "core" means transistors with the
CSA and shaper core drawn and extracted (capacitance only) and the other blocks from their
schematics. Limits are the specification's. Bold figures miss their limit and stand in
``signoff/pending`` with their reason and recorded attempts.

=============================================== ============ ========== ========== ========== ================
Row                                             Limit        tt         slow       fast       Origin
=============================================== ============ ========== ========== ========== ================
function, wrong counts                          0            0          0          0          core, logic
count_in_window, 8 × 2,220 e                    8            8          8          8          core, logic
count_below, 4 × 700 e                          0            0          0          0          core, logic
count_above, 4 × 4,400 e                        0            0          0          0          core, logic
count_wake, pulses before arming                0            0          0          0          core, logic
enc                                             ≤ 180 e      143.0 e    137.2 e    144.0 e    core
peak, 2,220 e                                   35 to 120 mV 73.9 mV    67.9 mV    80.9 mV    core
peak_time, 2,220 e                              224 to 336   **411 ns** **533 ns** 314 ns     core
                                                ns
gain_mismatch, 5 samples                        ≤ 5 %        3.43 %                           core, mismatch
peak_time_mismatch, 5 samples                   ≤ 5 %        3.63 %                           core, mismatch
undershoot                                      ≤ 1 %        0.49 %     0 %        0 %        core
linearity, 700 to 4,400 e rising                1            1          1          1          core
above_window, 4,400 e over 3,000 e              ≥ 20 mV      65.5 mV    61.8 mV    67.7 mV    core
wake_settle                                     ≤ 10 us      **12.0     **13.9     9.5 us     core
                                                             us**       us**
rf_gate_wake                                    ≤ 1 %        0.33 %     0.56 %     0.18 %     core
startup                                         ≤ 5 us       1.03 us    1.34 us    0.73 us    core
csa_stability                                   ≥ 45°        87.5°      92.4°      79.2°      core
shaper_stability                                ≥ 45°        114.1°     113.6°     107.8°     core
blr_stability                                   ≥ 45°        62.0°      66.0°      53.0°      core
active_power                                    ≤ 10 uW      8.51 uW                          core
powerdown_current, 1.32 V, 70 °C                ≤ 30 nA                            15.8 nA    core
dispersion_low after trim, 50 samples           ≤ 60 e       22.2 e                           model on
                                                                                              transistor
                                                                                              offsets
dispersion_high after trim, 50 samples          ≤ 60 e       26.6 e                           same
trim_range, 50 samples                          all          all                              same
early_pulse                                     0 lost       0                                core, logic
rate_count, noisy trains                        0            0          **1**      0          core, logic
rate_shift, 2,220 and 4,400 e trains            ≤ 60 e       **163 e**  **521 e**  54 e       core
calibration, inj against a current pulse        ≤ 5 %        1.38 %     0.37 %     0.75 %     core
model_enc                                       ≤ 15 %       5.81 %                           model against
                                                                                              core
logic_bench, random testbench failures          0            0                                RTL
logic_directed, directed testbench failures     0            0                                RTL
logic_reset, unknown outputs after reset        0            0                                RTL
flow_setup, slow and fast, 5 % derate           ≥ 0 ns       4.317 ns                         layout
flow_hold, slow and fast, 5 % derate            ≥ 0 ns       0.134 ns                         layout
flow_route, routing violations                  0            0                                layout
=============================================== ============ ========== ========== ========== ================

Stretch figures, which gate nothing: ENC 143.0 e at tt against 100 e, the tail 2 us after a
2,220 e pulse 1.5 %, 5.0 % and 1.0 % of the peak against 1 %, and the logic's leakage 39.4 nW
from the kit's typical Liberty. Before trim the thresholds spread 191.6 e (low) and 171.9 e
(high) rms over the 50 samples. The stability rows of the two boosters are met with 86.8° or
more.

Calibration
-----------

Thresholds are set in electrons through Cinj. A 178 mV step on inj puts 2,579 e (tt), 2,799 e
(slow) and 2,359 e (fast) into in through Cinj as drawn, the MIM device with 0.15 fF drawn
between the same nets, so the injected charge is quoted from the extracted core and not from
the nominal 2 fF. That is 14.49 e per mV of step at tt. The calibration row holds the peak of
the step within 5 % of a current pulse of the same charge at every corner. To set a
threshold for a charge Q, the step is set to Q divided by the charge per mV of the corner and
the threshold voltage is raised until half of the pulses count. Because Rf saturates, the
gain rises with the charge (see the linearity record), so each threshold is calibrated at its
own charge and not scaled from another.

Trim
----

Each comparator sees the signal and its threshold through a matched pair of source followers,
and a 4-bit DAC of 15 equal units steers current between the two sides. The lower DAC's
step is about half the upper DAC's. The trim procedure for each pixel and each threshold is
a search over the 16 codes: with a threshold voltage common to the column, the code whose
trip point in electrons lies nearest the target is kept. The trim bench runs this search on
50 fixed-seed mismatch samples, each with its own gain measured from known charges after a
wake (``benches/trim.py``, ``measure/pixelmeas/trim.py``). It gives 22.2 e (low) and 26.6 e (high) rms after trim against 191.6 e and 171.9 e before,
with every sample within range (``doc/records/trim.txt``, the same samples as the CI run).

Curves
------

Every plot is drawn by ``doc/plots.py`` (``make plots``). The pulses, the noise, the model's
shares and the wake come from the CI run of commit fe73d14, with the core extracted, and the
threshold scan and trim plots from the records.

.. image:: corners.png

Pulses of 2,220 e at the comparator input at tt, slow and fast.

.. image:: noise.png

Output noise density at tt (transistors) and the ENC of each generator alone in the model.
The model groups the generators by equation: the leakage's shot noise, Rf's channel noise at
zero drain-source voltage, the input device's series noise against the input capacitance,
the noise of each bias line through its transfer to the CSA or shaper output, and the
shaper's noise at its summing node.

.. image:: threshold_scan.png

S-curves of 700, 2,220 and 4,400 e pulses from the model at tt (``doc/records/threshold_scan.txt``).

.. image:: trim.png

Thresholds before and after trim over the trim bench's 50 samples (``doc/records/trim.txt``).

.. image:: wake.png

Baseline after power-down release at tt.

.. image:: core_layout.png

The drawn core (CSA, shaper, Rp, Cp, CL), from ``make layout-plot``.

Model
-----

The channel model (``model/pixelmodel``) states the ENC as an equivalent input current
density weighted by the CR-RC² transfer of the actual time constants, divided by the peak
of the response to a unit charge. Its parameters come from the model bench, which runs the
blocks through the sign-off's header and netlist at the same corner: the CSA in its loop
(Cf and Rf from the transimpedance), the CSA and shaper amplifiers with their gates driven
apart and their outputs held (transconductance, gate and input capacitance, series noise),
Rf alone at zero drain-source voltage (its conductance, its noise and its dc curve), and
the channel's .noise of each bias line and .ac of the shaper in place. The restorer, the
comparators and the trim DACs are left out of the noise sum, because they carry under 2 %
of the noise power in the transistor breakdown. In the CI run of commit fe73d14 the model gives
134.7 e at tt against the transistors' 143.0 e (5.8 %), a small-signal gain of 24.3 uV/e
against 25.5 uV/e, and a 2,220 e peak of 83.9 mV at 378 ns with Rf's measured discharge
(73.9 mV at 411 ns in the pulse bench).

================================= =========== ===================================================
Parameter                         tt          From
================================= =========== ===================================================
Cf                                4.99 fF     CSA loop, imaginary part of the admittance
Rf                                29.7 MΩ     CSA loop, real part of the admittance
Rf noise factor                   1.86        Rf alone at zero drain-source voltage, S_id / 4kTg
input capacitance                 168.8 fF    sensor, wiring, Cf and the input device's gate
series noise                      21.0 nV/√Hz input device, white part
τf, τs, τp                        148, 154,   Cf Rf, and the shaper's two poles in place
                                  174 ns
shaper gain                       2.99        Cc / Ch from the amplifiers' block run
================================= =========== ===================================================

The shaper's closed-loop gain in place is 1.0 % below Cc/Ch at 316 kHz and 28.6 % below it at
1 MHz, where its closed-loop bandwidth forms the first pole of the shaping.

The long records use the model: the threshold scan, the count rate against pulse spacing
(``doc/records/count_rate.txt``) and the linearity from 500 to 6,000 e
(``doc/records/linearity.txt``), made by ``make model-records``, and the trim distributions
(``make trim-record``). The model has no restorer, so its count-rate record shows pile-up
only and no baseline shift.
