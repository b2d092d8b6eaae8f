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
     - The Rf gate is precharged from 26 devices at Rf's width, which carry the current of
       50 replicas at the replica's density, while fe_reset is high, after a short wake
       phase that lands it just below its final value from any start.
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

Corners, mismatch and the drawn core
------------------------------------

The first channel was then run at the slow and fast corners, and the plan for its corners,
mismatch and drawn core was read again. Cases 16 to 22 come from runs of the first channel
(the schematic) at the corners, and cases 23 to 27 from the reading of the plan. The figures
in the last column come from ``signoff run signoff/sabcountpixel.toml`` inside ``.ci/run`` on
a clean clone of commit dac670a, with the core extracted and the other blocks from their
schematics, unless another run is named.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix in this design
     - Covered by, and result
   * - 16
     - At slow a pulse 0.3 us before arming crossed vthl 40 ns before arming, so hit_l rose
       after arming and the pulse counted. At typical the margin was 140 ns.
     - critical
     - Counting opens 8 clk cycles (0.8 us) after arming. The wake timer and clk run
       through the blank.
     - count bench at every corner, with pulses of 2,220 e 0.3 us and 50 ns before arming
       and of 1,500 e 50 ns before arming (row count_wake, met at all three corners);
       tests/logic/tb_arming.sv with hit_l 1 ns either side of the edge that ends the blank
       (row logic_directed, met)
   * - 17
     - The restorer failed at both extremes. Its release phases were timed by weak devices
       charging MIM capacitors and followed the corner, so the baseline stayed flat for
       5 us and settled at 16.0 us (slow) and 13.6 us (fast). It removed the mean of short
       trains at slow (16 mV in four pulses), left the baseline 7.1 mV low at fast and
       undershot 5 to 6 % after 2,220 e.
     - critical
     - The logic times the preset that places the baseline at vbl (cycles 0 to 45) and the
       release of the shaper and the CSA (cycles 30 and 60). After it the restorer is an
       integrating loop held for about 3 us from each rise of hit_l. Its hold length is
       still set by a dac unit discharging a capacitor.
     - From ``signoff sim`` runs after the hold was lengthened: wake bench (row
       wake_settle: 11.9, 13.8 and 9.6 us, missed; final baseline - vbl printed beside it,
       0.03, -0.01 and 0.08 mV); shift bench (row rate_shift: 175, 568 and 57 e, missed); rate
       bench with trrandom input noise (row rate_count: 0, 1 and 0 wrong counts, missed);
       pulse bench (row undershoot: 0.54, 0 and 0 %, met). The run of dac670a gave 12.3 us,
       no figure and 9.7 us; 888, 1,137 and 581 e; 1, 2 and 0; 1.95, 0 and 4.95 %.
   * - 18
     - Every time constant followed one rhigh resistor, so the peak time spread from 213 to
       584 ns and the bias currents with it.
     - major
     - The reference current comes from rppd, so Rf·Cf and the active pole move only with
       rppd and cap_cmim. Rp·Cp still follows rhigh.
     - pulse bench (row peak_time: 403, 533 and 308 ns against 224 to 336 ns, missed, with
       three recorded attempts in the design notes)
   * - 19
     - ENC at fast was 240 e (252 e at ff, 1.08 V, 70 °C), half of the noise power coming
       from the restorer's output copies into the summing node and part from the CSA sink
       copying one bias unit 30 times.
     - critical
     - The restorer's dc path into the summing node is a transconductor divided by 48 on
       thick-oxide mirrors. No high resistance was put in series with a thin-oxide gate.
     - noise bench with each block's share of the output noise power (row enc: 147.8,
       141.4 and 150.8 e, met); core configuration on the extracted core (row enc_core,
       met)
   * - 20
     - The stability bench found no operating point at slow and spent its time limit on
       retries.
     - critical
     - The bench takes its operating point from a wake transient at the same corner, and a
       failed operating point stops it at once.
     - stability bench at every corner (five rows met; lowest margin 52.8° for the
       restorer at fast)
   * - 21
     - No bench drove the calibration input inj.
     - major
     - The pulse bench applies a 178 mV step with a real edge through inj's source
       impedance, prints the charge that Cinj injects at that corner and compares the peak
       with a current pulse of that charge.
     - pulse bench (row calibration: 7.18, 8.14 and 8.28 % after the hold was lengthened,
       5.99, 4.80 and 10.26 % in the run of dac670a, missed, against the bare MIM device's
       charge); the coupling of inj to in in the drawn core was reduced from 0.33 to
       0.15 fF, and the bench now takes the charge through Cinj as drawn: 1.53, 0.49 and
       0.82 %, met (single-corner runs on the extracted core)
   * - 22
     - CI took 35 to 38 minutes, 29 of them in the rate bench at typical.
     - minor
     - The rate bench's trains are short, and it runs at every corner.
     - CI on a clean clone: 24 minutes on 8 cores, 146 core-minutes
   * - 23
     - A gigaohm filter on the CSA sink's 0.6 pF thin-oxide gate, which leaks a few hundred
       picoamps at fast, drops tenths of a volt and settles in about 0.6 ms.
     - critical
     - No such filter is used. A 1 MΩ filter was tried and removed because its own noise
       matched the noise it removed.
     - noise bench share table at every corner; wake bench at every corner
   * - 24
     - A trim bench of voltage offsets alone leaves out the gain spread, about 10 to 15 %
       from pixel to pixel through the one-finger replicas of Rf.
     - critical
     - Each mismatch sample takes its own gain from pulses of known charge after a wake and
       finds its trip points in electrons. The input replica has eight fingers, and Rf
       and its replica are drawn at 0.6/8 um.
     - trim bench, 50 fixed seeds (rows dispersion_low 21.9 e, dispersion_high 29.1 e,
       trim_range met; untrimmed 181 and 214 e, before the larger replicas); pulse bench,
       five fixed seeds (rows gain_mismatch and peak_time_mismatch)
   * - 25
     - A blank sized from the edge of a 2,220 e pulse is too short for a near-threshold
       pulse, which crosses vthl at its peak, and a longer blank outlasts the clock edges
       that the benches give.
     - major
     - The blank is 0.8 us, sized from the slowest near-threshold crossing at slow. Every
       bench's clock runs through it.
     - count bench, as case 16; early bench (row early_pulse, met at tt)
   * - 26
     - A linear restorer holds a train's mean at vbl, about 15 mV for 2,220 e every 3 us,
       and an asymmetric one rectifies noise into a shift that a noiseless transient never
       shows.
     - major
     - The restorer is held during and after each pulse, so it is asymmetric, and it is
       judged with a fixed-seed trrandom input noise sized from the noise bench.
     - rate bench at every corner (row rate_count, missed as in case 17)
   * - 27
     - A calibration row against a 2,220 e current pulse within 10 % fails on the capacitor
       corner alone (Cinj +17 % at cap wcs).
     - major
     - The pulse bench compares with a current pulse of the charge that the step injects at
       that corner, within 5 %, and prints that charge.
     - pulse bench (row calibration, as case 21)
   * - 28
     - The window opens at clk edge 136, 13.6 us; at slow the baseline settles within 2 mV at
       13.9 us (CI run of fe73d14, core extracted).
     - minor
     - None in the circuit; the datasheet states it.
     - wake bench (row wake_settle, pending)
