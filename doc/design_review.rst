Design review
=============

The plan was reviewed before any circuit was drawn, and a second reading of the plan and the
specification followed. Each case below was worked by hand against the plan as written; the
table gives the fix that this design carries and the bench, row or test that covers it. Where
the design solves a case differently from the plan, the fix column says so.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case in the plan
     - Severity
     - Fix in this design
     - Covered by
   * - 1
     - A switch across the shaper's feedback resistor during fe_reset tied shaped to the
       summing node (0.45 V) while the restorer held it at vbl (0.60 V). The restorer wound
       up on the 150 mV error, only its slow loop was left after release, and shaped was
       still about 100 mV off at arming, so no pulse reached vthl.
     - critical
     - No resistor across Ch. Until fe_reset falls the restorer presets the shaper: the
       amplifier follows its input while Ch's plate and the load CL hold vbl. On release the
       follower opens, CL and then Ch return to the output, so the summing node keeps its
       charge and the baseline starts at vbl; the CSA is still in reset then and cannot be
       disturbed. The restorer has no integrator to wind up, and a window mode with a three
       times faster loop runs from the release to arming.
     - wake bench at every corner (shaped - vbl at 3, 6 and 10 us, settle_us, row
       wake_settle); count bench wake pulse (row count_wake)
   * - 2
     - The restorer had to push 27 to 36 nA of dc through an active Rh biased for zero
       volts, which either saturates, collapses the gain or leaves a loop with no phase
       margin.
     - critical
     - Ch alone in feedback. No dc flows through any active resistor but Rf, which carries
       the sensor leakage and the input gate leakage.
     - noise bench operating point (rf_v_mv, rf_i_pa); stability bench (row blr_stability)
   * - 3
     - Cc into Ch with Rh is a high-pass, so the chain was CR²-RC, bipolar (34 %
       undershoot) and peaked at 82 ns with 42 mV.
     - major
     - The shaper is a charge amplifier, flat at Cc/Ch = 3, whose closed-loop bandwidth
       is its active pole.
     - pulse bench at every corner (rows peak_time and undershoot)
   * - 4
     - Rf with csa_out as its source grows its current exponentially with a large pulse,
       compressing 4,400 e below a threshold scaled from 2,220 e.
     - major
     - Rf is a PMOS with its source on the input, so a pulse saturates its current near
       UT/Rf; thresholds are calibrated at each corner with 1,400 e and 3,000 e pulses.
     - pulse bench (rows linearity and above_window); count bench at every corner
   * - 5
     - Rp/Cp of 700 kΩ and 200 fF on the single-stage shaper cut its in-band loop gain to
       about 4.5 and lost 11 % of the peak.
     - major
     - Rp of 1.36 MΩ and Cp of about 55 fF with the comparator and restorer inputs behind
       it; the shaper's own load CL sets its bandwidth.
     - pulse bench with the real loads; the ac check of the closed-loop gain is not built
       yet (listed as pending)
   * - 6
     - The Rf gate node, railed in power-down, slews about 0.8 V at 1 nA: 17 us at typical,
       so the CSA has no dc feedback for most of the wake.
     - major
     - The Rf gate is precharged from 50 copies of the replica at its own current density
       while fe_reset is high, after a short wake phase that lands it just below its final
       value from any start.
     - wake bench (vrf_error_pct, row rf_gate_wake); start-up bench
   * - 7
     - Arming qualified only the fall of hit_l, so a pulse that rose before arming and fell
       after it counted, and a hit_h edge before arming left veto set.
     - major
     - A rise of hit_l counts only while armed; started and veto ignore edges while
       disarmed.
     - tests/logic/tb_arming.sv (row logic_directed); count bench wake pulse 0.3 us before
       arming (row count_wake)
   * - 8
     - pd forced the comparators low directly while the disarm went through the logic, so a
       forced fall of hit_l between the crossings of a 4,400 e pulse could count it.
     - major
     - pd_analog = pd and not armed, made in the logic, so the disarm comes first.
     - tests/logic/tb_powerdown.sv (row logic_directed); count bench with pd rising 100 ns
       after the last 4,400 e pulse
   * - 9
     - A single serial read at the end cannot separate the series, so a wrongly counted
       wake pulse and a lost 2,220 e pulse still read 8.
     - minor
     - The count is taken after each series from the counter bits, and the serial read
       must equal it.
     - count bench (rows count_wake, count_in_window, count_below, count_above); the
       planted logic fault that counts the wake pulse is not built yet (pending)
   * - 10
     - Trim and leakage budgets in millivolts did not follow the real gain, giving 46 to
       53 e rms of quantisation.
     - minor
     - Trim sized in electrons at the measured gain; off devices in power-down use pmos
       series switches because an nmos at VGS = 0 leaks 1 to 8 nA/um at ff and 70 °C.
     - powerdown bench at fast (row powerdown_current); trim bench not built yet (pending)
   * - 11
     - A restorer that removes the mean of the pulse train lowers the baseline by about
       20 mV under 4,400 e pulses 3 us apart, so the next 2,220 e pulse misses vthl.
     - major
     - The restorer's drive is clipped at about 15 mV of error by a gain-5 preamplifier
       ahead of its transconductor, so a pulse pushes no harder than a small error.
     - rate bench: 250 us of 4,400 e pulses, then 2,220 e pulses that must count (row
       rate_shift)
   * - 12
     - A 2,220 e pulse 5.4 us after pd falls, while the restorer is fast, leaves the
       baseline about 26 mV low at arming, and 2,220 e pulses miss vthl for 16 us.
     - major
     - The fast restore is a preset, not a fast loop, and the CSA stays in reset until
       blr_fast falls, so a photon before 6 us is absorbed. After it the restorer's window
       mode (a three times faster loop) returns the baseline before arming.
     - early bench: a pulse 5.4 us into the wake, then 2,220 e pulses just after arming that
       must count (row early_pulse)
   * - 13
     - ENC divided the small-signal noise by the peak of a 2,220 e pulse, which Rf's
       saturation makes 1.4 to 1.6 times larger than the small-signal gain, so ENC read low.
     - major
     - ENC divides by the charge gain of a 100 e pulse in the same deck.
     - noise bench (gain_uv_per_e, rows enc and enc_stretch)
   * - 14
     - A wake bench that took its last value as final could pass a baseline 9 mV from its
       true final value.
     - major
     - The wake bench runs 260 us past the hand-over and takes the final value from its
       last 10 us; its post-processing refuses a shorter run.
     - wake bench (row wake_settle)
   * - 15
     - Raising read while clk is high gave the counter an extra edge, so 0x801 read as
       0x002.
     - major
     - clk reaches the counter through a latch-based gate whose enable is latched while clk
       is low.
     - tests/logic/tb_readout.sv, read and pd changing in both phases of clk (row
       logic_directed)

Cases 1 to 10 come from the first review and 11 to 15 from the second. Checked and found
sound in the first review: the injected charge and its polarity, the CSA cascode headroom at
slow, the dc shift from sensor leakage, pile-up 3 us after a 4,400 e pulse, the active power
and the passive area.
