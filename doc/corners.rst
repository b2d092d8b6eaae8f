Corners between the sign-off's own
==================================

The sign-off holds each row at tt, slow (ss, 1.08 V, -20 °C, res and cap wcs) and fast (ff,
1.32 V, 70 °C, res and cap bcs). The specification's supply and temperature ranges and the
kit's separate passive corners allow four more combinations, which ``make crossings`` runs
with each block's shortest bench and the count bench:

=============== ======= ======= ======= ===================
Corner          Process Supply  Temp    res, cap, hbt
=============== ======= ======= ======= ===================
ss_cold_low     ss      1.08 V  -20 °C  typical
ff_hot_low      ff      1.08 V  70 °C   typical
ss_bcs          ss      1.08 V  -20 °C  bcs
ff_wcs          ff      1.32 V  70 °C   wcs
=============== ======= ======= ======= ===================

The corners are defined in ``crossings/crossings.toml``. Each run writes its output to
``build/crossings``, and ``crossings/table.py`` collects the figures and the verdict of each
row into ``build/crossings/table.txt``. A run that misses a row is listed, not stopped.

The figures below come from two sets of runs, each with the core extracted (capacitance
only) and the other blocks from their schematics, outside CI. The count, pulse and wake
benches were run by ``signoff sim crossings/crossings.toml`` on the tree of the commit that
lengthened the restorer's hold to about 3 us, four runs at a time. The start-up, noise,
stability and dac benches come from one ``make -j4 crossings`` on commit 58a814d and were not
rerun after the hold was changed. None of them was run again after the larger Rf and input
replica of commit a77fc5c, which was checked at tt, slow and fast only.

Results
-------

================================ =========== =========== =========== =========== ==========
Figure                           ss_cold_low ff_hot_low  ss_bcs      ff_wcs      Limit
================================ =========== =========== =========== =========== ==========
count errors (function)          0           0           0           0           0
wake pulse counted (count_wake)  0           0           0           0           0
enc (e)                          134.0       160.4       127.0       170.8       180
charge gain (uV/e)               24.0        23.4        26.9        21.5
peak of 2,220 e (mV)             71.9        65.6        81.3        60.0        35 to 120
peak time (ns)                   446         377         369         442         224 to 336
undershoot (%)                   0           0           0           0.61        1
tail at 2 us (%), stretch        3.12        2.32        2.12        3.09        1
calibration error (%)            7.44        7.41        6.57        8.03        5
injected charge (e)              2,408       2,409       2,188       2,629
4,400 e above 3,000 e (mV)       68.8        57.2        76.9        53.1        20
csa phase margin (deg)           92.0        88.8        89.8        90.2        45
csa booster margin (deg)         86.5        87.6        86.8        87.1        45
shaper phase margin (deg)        113.8       112.1       113.4       112.6       45
shaper booster margin (deg)      89.3        89.8        89.2        89.9        45
restorer phase margin (deg)      64.5        58.9        62.8        55.7        45
start-up (us)                    1.28        0.79        1.26        0.65        5
wake settle (us)                 13.4        10.6        12.6        11.2        10
final baseline - vbl (mV)        -0.01       0.20        -0.01       0.05
rf gate error at wake (%)        0.49        0.20        0.53        0.13        1
dac step, lower (mV)             1.99        3.81        2.08        3.79
dac step, upper (mV)             3.70        5.89        3.87        5.78
================================ =========== =========== =========== =========== ==========

The linearity flag is 1 at all four corners. The counting function holds at every one, the
three wake pulses included: the 2,220 e pulse 50 ns before arming crosses vthl between 11 and
61 ns before arming, the late one between 189 and 245 ns after arming and the 1,500 e pulse,
where it crosses at all, 303 to 375 ns after arming, all inside the blank of 0.8 us that
follows arming.

Rows missed here
----------------

The rows that these corners miss are the same rows that the sign-off's own corners miss,
and each stands in ``signoff/pending``:

- peak_time misses at all four, from 369 ns (ss_bcs) to 446 ns (ss_cold_low). These two
  differ only in the passives' corner, which alone moves the peak by 77 ns.
- wake_settle misses at all four, by 0.6 to 3.4 us. The baseline is still 3 to 5 mV above
  its final value 10 us after the release of pd at every corner.
- calibration misses at all four, by 1.6 to 3.0 %, against the bare MIM device's charge. The
  pulse bench now takes its reference from the drawn Cinj (see doc/design_notes.rst,
  "Calibration charge and the drawn core"); the crossings were not run again with it.

The undershoot row is met at all four corners with the longer hold (0.61 % at ff_wcs). With
the earlier hold of about 1.5 us, the run of commit 58a814d missed it at ff_hot_low (5.0 %),
ss_bcs (2.6 %) and ff_wcs (1.04 %).

ENC stays inside its row at every crossing corner. The highest figure, 170.8 e at ff_wcs,
leaves 9 e of margin, and the core and the bias block hold 54 % and 39 % of the output noise
power there.
