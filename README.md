# sabcountpixel

sabcountpixel is a hard macro for IHP SG13G2 (sg13_lv devices, 1.2 V): one pixel channel of a
hybrid X-ray photon-counting detector. Charge from a bump-bonded sensor is integrated by a
regulated-cascode charge amplifier whose feedback resistor is an active PMOS near 28 MΩ,
shaped CR-RC², held on its baseline by a restorer that holds during pulses and compared with two trimmed
thresholds. A pulse between the thresholds adds one count to a 12-bit counter that is read
out serially. The analog chain powers down between frames and wakes in a fixed sequence.

```
 sensor (100 fF, 50 pA)     inj --||-- Cinj 2 fF
   |                               |
  in ---> CSA ------> Cc ---> shaper ---> Rp/Cp ---> shaped -+-> follower/comparator L -> hit_l --+
          Cf 5 fF || Rf      Ch, CL         ^                 +-> follower/comparator H -> hit_h --+--> logic --> sout
          (PMOS, 28 MΩ)                     +---- restorer <-- vbl              trim DAC L, trim DAC H |  clk pd rst_n read sin
  bias: reference on rppd, Rf gate replica      pd_analog, fe_reset, preset, csa_reset <--+
```

## Results

Figures from the CI run of commit fe73d14 on a clean clone (`signoff run` of each configuration
inside `.ci/run`), with the CSA and shaper core drawn and extracted (capacitance only) and the
other blocks from their schematics, at tt (1.2 V, 27 °C), slow (ss, 1.08 V, -20 °C) and fast
(ff, 1.32 V, 70 °C). Limits are the specification's and the project's own rows. A missed
figure stands in `signoff/pending` with its reason.

| Row | Limit | tt | slow | fast |
|---|---|---|---|---|
| function, wrong counts | 0 | 0 | 0 | 0 |
| count_in_window, 8 × 2,220 e | 8 | 8 | 8 | 8 |
| count_below, 4 × 700 e | 0 | 0 | 0 | 0 |
| count_above, 4 × 4,400 e | 0 | 0 | 0 | 0 |
| count_wake, three pulses before arming | 0 | 0 | 0 | 0 |
| enc | ≤ 180 e | 143.0 e | 137.2 e | 144.0 e |
| peak, 2,220 e | 35 to 120 mV | 73.9 mV | 67.9 mV | 80.9 mV |
| peak_time, 2,220 e | 224 to 336 ns | **411 ns** | **533 ns** | 314 ns |
| gain_mismatch, 2,220 e peak, 5 samples | σ/mean ≤ 5 % | 3.43 % | | |
| peak_time_mismatch, 5 samples | σ/mean ≤ 5 % | 3.63 % | | |
| undershoot | ≤ 1 % | 0.49 % | 0 % | 0 % |
| linearity, 700 to 4,400 e rising | 1 | 1 | 1 | 1 |
| above_window, 4,400 e over 3,000 e | ≥ 20 mV | 65.5 mV | 61.8 mV | 67.7 mV |
| wake_settle | ≤ 10 us | **12.0 us** | **13.9 us** | 9.5 us |
| rf_gate_wake | ≤ 1 % | 0.33 % | 0.56 % | 0.18 % |
| startup | ≤ 5 us | 1.03 us | 1.34 us | 0.73 us |
| csa_stability | ≥ 45° | 87.5° | 92.4° | 79.2° |
| csa_booster_stability | ≥ 45° | 87.5° | 86.8° | 89.6° |
| shaper_stability | ≥ 45° | 114.1° | 113.6° | 107.8° |
| shaper_booster_stability | ≥ 45° | 89.5° | 89.4° | 89.7° |
| blr_stability | ≥ 45° | 62.0° | 66.0° | 53.0° |
| active_power | ≤ 10 uW | 8.51 uW | | |
| powerdown_current | ≤ 30 nA | | | 15.8 nA |
| dispersion_low after trim, 50 samples | ≤ 60 e | 22.2 e | | |
| dispersion_high after trim, 50 samples | ≤ 60 e | 26.6 e | | |
| trim_range, 50 samples | all | all | | |
| early_pulse | 0 lost | 0 | | |
| rate_count, noisy trains | 0 lost | 0 | **1** | 0 |
| rate_shift, 2,220 e and 4,400 e trains | ≤ 60 e | **163 e** | **521 e** | 54 e |
| calibration, inj against a current pulse of the drawn Cinj's charge | ≤ 5 % | 1.38 % | 0.37 % | 0.75 % |
| model_enc, model against transistors | ≤ 15 % | 5.81 % | | |
| logic_bench, logic_directed, logic_reset (RTL) | 0 | 0 | | |
| flow_setup, flow_hold, slow and fast, 5 % derate (layout) | ≥ 0 ns | 4.317 ns, 0.134 ns | | |
| flow_route (layout) | 0 | 0 | | |

Bold figures miss their limit. Before trim the thresholds spread 192 e (low) and 172 e (high)
rms over the 50 samples. The step on inj puts 2,579, 2,799 and 2,359 e into in through Cinj as
drawn at tt, slow and fast (2,408, 2,628 and 2,188 e through the MIM device alone; the rest is
0.15 fF drawn between the same nets). Stretch figures, which gate nothing: enc_stretch
(≤ 100 e) 143.0 e at tt; tail (≤ 1 % at 2 us) 1.5 % at tt, 5.0 % at slow, 1.0 % at fast;
counter_leakage 39.4 nW from the kit's typical Liberty. In
the same run the core configuration (`signoff run signoff/core.toml`) gives an ENC of 143.1,
137.2 and 143.7 e on the extracted core alone and an area of 6,038 um².

![pulses](doc/pulses.png) ![wake](doc/wake.png)

Both plots are drawn by `doc/plots.py` from the pulse and wake runs at tt of the same CI run,
with the core extracted. The datasheet, `doc/datasheet.rst`, gives the pins, the modes, the
calibration and trim, the model and the other curves.

## Set-up

Two commands do all the set-up. The first builds the gm/ID tables and the co-simulated logic
and runs the main job, the count bench at typical, which prints the counts of each series:

    make count

It ran 14.7 minutes on a clean clone here and prints nothing until the end.

The second installs the Python packages the tests use and runs the project's tests (the
measurement code, the model's ENC extraction and the Icarus testbenches of the logic):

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
| model/ | the channel model (noise, gain with Rf's saturation, shaping) and the writer of the long records |
| flow/ | the logic's run through the kit's OpenROAD flow (`make flow`) |
| sizing/ | gm/ID tables of sg13_lv_nmos and sg13_lv_pmos from ngspice, and the bias block's sizing |
| layout/ | the gdstk script that draws the core from the kit's PCells (`make layout`), and its picture |
| crossings/ | the corners between the sign-off's own and the table of their runs (`make crossings`) |
| tests/ | tests of the measurement code and the model, Icarus testbenches of the logic, and the planted faults |
| signoff/ | the sign-off configurations of the channel and of the core, the locked limits and the pending list |
| doc/ | the datasheet, reference pages, the corners page, design notes, the design review and the records |
