# sabcountpixel

sabcountpixel is a hard macro for IHP SG13G2 (sg13_lv devices, 1.2 V): one pixel channel of a
hybrid X-ray photon-counting detector. Charge from a bump-bonded sensor is integrated by a
regulated-cascode charge amplifier whose feedback resistor is an active PMOS near 28 MΩ,
shaped CR-RC², held on its baseline by a clipped restorer and compared with two trimmed
thresholds. A pulse between the thresholds adds one count to a 12-bit counter that is read
out serially. The analog chain powers down between frames and wakes in a fixed sequence.

```
 sensor (100 fF, 50 pA)     inj --||-- Cinj 2 fF
   |                               |
  in ---> CSA ------> Cc ---> shaper ---> Rp/Cp ---> shaped -+-> follower/comparator L -> hit_l --+
          Cf 5 fF || Rf      Ch, CL         ^                 +-> follower/comparator H -> hit_h --+--> logic --> sout
          (PMOS, 28 MΩ)                     +---- restorer <-- vbl              trim DAC L, trim DAC H |  clk pd rst_n read sin
  bias: beta-multiplier reference on rhigh, Rf gate replica      pd_analog, fe_reset, blr_fast, blr_up <--+
```

## Results

Figures from the schematic with estimated wire loads (no layout is drawn yet), at tt (1.2 V,
27 °C), slow (ss, 1.08 V, -20 °C) and fast (ff, 1.32 V, 70 °C), all from the run of
`signoff run signoff/sabcountpixel.toml` inside `.ci/run` on a clean clone. Limits are the
specification's and the project's own rows from the design review; the budget is the plan's
estimate. A missed or unmeasured figure stands in `signoff/pending` with its reason.

| Row | Limit | tt | slow | fast | Budget |
|---|---|---|---|---|---|
| function_tt, function: wrong counts | 0 | 0 | **1** (wake pulse) | 0 | |
| count_in_window, 8 × 2,220 e | 8 | 8 | 8 | 8 | |
| count_below, 4 × 700 e | 0 | 0 | 0 | 0 | |
| count_above, 4 × 4,400 e | 0 | 0 | 0 | 0 | |
| count_wake, pulse 0.3 us before arming | 0 | 0 | **1** | 0 | |
| enc | ≤ 180 e | 156 e | 150 e | **240 e** | about 80 e |
| peak, 2,220 e | 35 to 120 mV | 88.0 mV | 89.7 mV | 83.5 mV | about 50 mV |
| peak_time, 2,220 e | 224 to 336 ns | **367 ns** | **584 ns** | **213 ns** | 280 ns |
| undershoot | ≤ 1 % | **1.9 %** | **6.1 %** | **6.7 %** | |
| linearity, 700 to 4,400 e rising | 1 | 1 | 1 | 1 | |
| above_window, 4,400 e over 3,000 e | ≥ 20 mV | 85.8 mV | 87.6 mV | 82.3 mV | |
| wake_settle | ≤ 10 us | 7.9 us | **16.0 us** | **13.6 us** | about 8 us |
| rf_gate_wake | ≤ 1 % | 0.37 % | 0.44 % | 0.24 % | |
| startup | ≤ 5 us | 1.16 us | 1.67 us | 0.70 us | ≤ 2 us |
| csa_stability | ≥ 45° | 99.9° | not converged | 92.0° | |
| csa_booster_stability | ≥ 45° | 83.6° | not converged | 86.9° | |
| shaper_stability | ≥ 45° | 116° | not converged | 113° | |
| shaper_booster_stability | ≥ 45° | 89.2° | not converged | 88.9° | |
| blr_stability (worst mode) | ≥ 45° | 64.8° | not converged | 74.7° | |
| active_power | ≤ 10 uW | 7.17 uW | | | about 8 uW (7.3 analog) |
| powerdown_current | ≤ 30 nA | | | 14.3 nA | about 20 nA |
| early_pulse, pulse 5.4 us into the wake | 0 lost | 0 | `make long` | `make long` | |
| rate_shift, after 250 us of 4,400 e | 0 lost | 0 | `make long` | `make long` | |
| logic_directed, logic_reset (RTL) | 0 | 0 | | | |
| dispersion, trim_range, model_enc, logic_bench, flow | | not built | | | |

Bold figures miss their limit; "not converged" is an operating point that ngspice does not
find at slow in the stability bench. Stretch figures, which gate nothing: enc_stretch
(≤ 100 e) 156 e at tt; tail (≤ 1 % at 2 us) 0.31 % at tt, 3.2 % at slow, 5.1 % at fast.

The 2,220 e peak is near 90 mV rather than the plan's 50 mV because a pulse saturates Rf
(doc/design_notes.rst, "Gain above the plan"); ENC is above the plan's 80 e for the reasons in
"ENC above the budget" and "ENC at fast".

![pulses](doc/pulses.png) ![wake](doc/wake.png)

## Set-up

Two commands do all the set-up. The first builds the gm/ID tables and the co-simulated logic
and runs the main job, the count bench at typical, which prints the counts of each series:

    make count

The second installs the Python packages the tests use and runs the project's tests (the
measurement code and the directed Icarus tests of the logic):

    make test

Both need, on the machine: ngspice 45 with its XSPICE code models and Icarus Verilog 13
(for d_cosim), Python 3 with pip, make, and the IHP SG13G2 kit under `$PDK_ROOT`.

## Sign-off

The project needs the `signoff` tool. `make signoff` runs `signoff run signoff/sabcountpixel.toml`
whole; only a last line of `SIGNOFF PASS` is signed off. `signoff/pending` lists every row
that is not met yet, and every row, cell and fault not built yet, each with its reason.
`make sim BENCH=wake CORNER=slow` runs one bench at one corner.

## Contents

| Path | Contents |
|---|---|
| analog/ | one block a file: bias, csa, shaper, blr, comparator, trim_dac, trim_unit, and the analog top pixel_analog |
| rtl/ | the pixel logic in SystemVerilog and its co-simulation wrapper |
| benches/ | ngspice decks of every row, their shared includes and the scripts that compute their figures |
| measure/ | the measurement code those scripts use |
| sizing/ | gm/ID tables of sg13_lv_nmos and sg13_lv_pmos from ngspice, and the bias block's sizing |
| tests/ | tests of the measurement code, and directed Icarus tests of the logic |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | reference pages, design notes and the design review |
