Pixel logic
===========

The pixel logic holds the wake timer, the window logic and a 12-bit counter
that also serves as the read-out shift register. It is written in
SystemVerilog (``rtl/pixel_logic.sv``) and runs in ngspice through the
co-simulation wrapper ``pixel_cosim``. No clock runs while the pixel counts.
The counter is clocked by a strobe made from the comparator outputs, and clk
is needed only during the wake, the blank that follows it and the read.

Ports
-----

========== ========= ==============================================================
Port       Direction Function
========== ========= ==============================================================
clk        in        10 MHz, must run from the fall of pd until the blank ends
                     (cycle 136) and during the read
rst_n      in        low clears the counter, the timer and the flags (asynchronous)
pd         in        high for power-down
read       in        shift enable, active together with pd
sin        in        serial input from the next pixel of the column
hit_l      in        lower comparator, high while the pulse is above the lower threshold
hit_h      in        upper comparator, high while the pulse is above the upper threshold
pd_analog  out       powers the analog chain down, equal to pd and not armed
fe_reset   out       high for the Rf gate precharge in the bias block
csa_reset  out       high to hold the CSA in reset
preset     out       high to preset the shaper and the baseline restorer to vbl
armed      out       high from cycle 128, and the window opens 8 cycles later
sout       out       serial output, equal to count[11]
count      out       the 12 counter bits, for benches
========== ========= ==============================================================

hit_l and hit_h are asynchronous. Every other input changes with respect to
clk as described below.

Wake sequence
-------------

The wake timer counts rising edges of clk from the fall of pd and is held
cleared while pd is high. It runs on through the blank after arming and stops
when the blank ends, so clk may be stopped from cycle 136 on. The wake outputs
are registered, so they change on a rising edge of clk and do not glitch.

========================== ======= ================================================
Rising edge after pd falls Time    Event
========================== ======= ================================================
pd high                            fe_reset, csa_reset and preset high, armed low
30                         3.0 us  fe_reset falls
45                         4.5 us  preset falls
60                         6.0 us  csa_reset falls
128                        12.8 us armed rises and the blank starts
136                        13.6 us the blank ends, the window opens and the timer
                                   stops
========================== ======= ================================================

A pulse whose charge arrived before arming can still cross the lower threshold
after armed rises. A pulse near the threshold crosses at its peak, up to about
0.6 us after arming at the slow corner. For 8 cycles (0.8 us) after armed
rises, started and veto are therefore held clear, and the window opens on the
clk edge that ends the blank. A pulse whose hit_l rose during the blank does
not count, even if it falls after the blank ends. If clk stops before cycle
136, armed is high but the pixel never counts.

A rising pd clears armed asynchronously. Because pd_analog is pd and not
armed, it rises only after armed has fallen, and the comparators are forced
low only after the window logic is disarmed.

Window logic
------------

A pulse counts when hit_l rose while the window was open and hit_h did not
rise before hit_l fell. The decision is taken on the falling edge of hit_l.

====================================== ====================== =====
Rise of hit_l                          hit_h                  Count
====================================== ====================== =====
before the blank ends                  any                    0
after the blank ends                   stays low              1
after the blank ends                   rises before hit_l     0
                                       falls
after the blank ends, with pd rising   any                    0
before the fall of hit_l
====================================== ====================== =====

The started and veto flags are each the difference of two flops. The set flop
moves on the rising edge of hit_l (started) or hit_h (veto). The clear flop
copies the set flop on the falling edge of hit_l, so both flags clear on the
same edge that samples them. All four flops are held clear while the window is
closed, so a flag can not be set before the blank ends or after a disarm, and
a veto from a lone hit_h edge does not outlive a power-down.

The count strobe is the difference of a request flop and an acknowledge flop.
The request toggles on a counted fall of hit_l. The acknowledge copies it on
the next rise of hit_l, or when the window closes. Only one of the two moves
at a time, so the strobe has one clean rising edge per count whatever the
gate delays. The acknowledge on disarm returns the strobe low before a read.

Two races are inherent and either outcome is correct. A pulse whose hit_l
rises on the clk edge that ends the blank may or may not count, but it counts
at most once and the next pulse counts normally. Because the blank outlasts
the latest crossing of a pulse from before arming, such a pulse came after
arming, and the race can lose one photon but never count an early one. An
in-window pulse whose hit_l falls within a few gate delays of a rising pd may
or may not count.

Read-out
--------

With pd and read both high, the counter is a shift register on clk. Every
rising edge of clk moves the count one place towards the MSB and loads sin
into the LSB. sout is count[11], so the count leaves MSB first, and a reader
samples sout before each rising edge. Twelve edges shift one pixel out and
its neighbour's count in. With sout of each pixel connected to sin of the
next, a column of N pixels is read in 12 N edges, and a read leaves zero in
every pixel whose chain input is low. The count is kept through power-down
and through a later wake until it is read.

clk reaches the counter only through a clock gate whose enable (pd and read)
is latched while clk is low. Changing read or pd while clk is high therefore
makes no extra edge. A controller can raise read just after a rising edge of
clk, and the next rising edge is the first shift.

Reset
-----

rst_n clears the counter, the timer, the wake outputs, the window, both flags
and the strobe flops asynchronously. The clock-gate latch has no reset and
follows pd and read whenever clk is low. The asynchronous clears act on edges
in an RTL simulation, so a testbench must drive rst_n low (or pd high) after
time zero.

Co-simulation
-------------

``pixel_cosim`` has one input vector and one output vector.

========== ===================================================================
Vector     Bits, MSB first
========== ===================================================================
din[6:0]   hit_h, hit_l, sin, read, pd, rst_n, clk
dout[17:0] count[11:0], armed, sout, csa_reset, preset, fe_reset, pd_analog
========== ===================================================================

The d_cosim element in ``benches/pixel_logic.inc`` lists vector elements in
the same order, because the Icarus interface maps the first element of a
port to its most significant bit. That subcircuit places kit sg13g2_buf_1
cells, powered from vddd and vss, between the bridges and the analog blocks.

========================================= =====================================
Signals                                   Path
========================================= =====================================
hit_l, hit_h                              kit buffer, then adc_bridge
clk, rst_n, pd, read, sin                 adc_bridge, driven through the
                                          bench's own source resistors
pd_analog, fe_reset, preset, csa_reset    dac_bridge, then kit buffer
sout, armed, count[11:0]                  dac_bridge only, for the benches
========================================= =====================================

The bench inputs have no buffer, because a transistor buffer on clk costs
about 50 time steps an edge.

============================== ==============================================
Element                        Setting
============================== ==============================================
adc_bridge                     in_low = in_high = 0.6 V, 1 ns delay
d_cosim                        simulation = "ivlng", 1 ns output delay
dac_bridge                     0 and 1.2 V, 1 ns edges
vvp file                       ``$ROOT/build/logic/pixel_cosim.vvp``
============================== ==============================================

The adc_bridge thresholds are equal because a level between them is passed
to Verilog as x, and a 0 to x to 1 sequence is two rising edges. Only one
pixel_logic instance can run in an ngspice process, because a second Icarus
instance stops ngspice 45 with a segmentation fault.

Verification
------------

``make logic`` builds ``build/logic/pixel_cosim.vvp``. ``make logic-bench``
runs the directed testbenches and the random testbench in ``tests/logic`` under
Icarus and prints their checks and failures, and the sign-off's logic bench is
this target. ``make test-logic`` runs the same and fails on any failure or
unknown output. ``make test-cosim`` runs the ngspice smoke test with the kit
buffers at typical.

=============== ============================================================== =========
Testbench       Cases                                                          Checks
=============== ============================================================== =========
tb_arming       wake timing, hit_l pulses of 100 to 800 ns swept in 10 ns      2284
                steps from before arming to after the blank, hit_l rising
                1 ns before, 1 ns after and on the edge that ends the blank,
                pulses across the end of the blank, clk stopped in the
                blank, hit_h edges before arming and in the blank, window
                cases
tb_powerdown    pd rising from -2 to +2 ns around each edge of a 4,400 e pulse 746
                in 0.1 ns steps, comparator delay 0 and 3 ns, pd after an
                in-window pulse
tb_readout      counts 0x801, 0xFFF, 0x000 and 0x555 read with pd and read     137
                changing in both clock phases, 24-bit reads of two chained
                pixels, a count kept through a second wake
tb_reset        reset from unknown inputs, during a pulse, a read and the      31
                wake, a pulse in the last cycle of the blank, with no unknown
                output afterwards
tb_random       1,000 random sequences against the reference model (below)     322,661
cosim_smoke     wake timing, a pulse across arming and one across the end of   9 figures
                the blank, four in-window pulses and one above the window, a
                12-bit read (ngspice, typical)
=============== ============================================================== =========

Random testbench
----------------

``tb_random`` compares ``pixel_logic`` with a reference model,
``tests/logic/pixel_reference.sv``, that is written from the specified
behaviour and not from the RTL. The model counts rising edges of clk from the
fall of pd, derives the wake outputs from that count and opens the window from
edge 136. While the window is open, a rising hit_l sets started and a rising
hit_h sets veto. A falling hit_l adds one count when started is set and veto
is clear, both flags clear on that edge, and they are held clear while the
window is closed. With pd and read high at a rising edge of clk, the count
moves one place towards the MSB and takes sin. Every output of the two is
compared 0.1 ns after any change of an input or an output, and every read is
checked against the expected word.

The testbench runs 1,000 sequences from the fixed seed 7311. Each sequence
wakes the pixel, plays up to 12 pulses placed around arming, around the end of
the blank, before the wake or after the window opens, and ends with a
power-down and one or two reads. In-window pulses last from 1 ns to 2 us. In
pulses above the window hit_h rises before, with or after hit_l and falls
before, with or after it, sometimes followed by a second short hit_h pulse.
Lone hit_h pulses also occur. A pulse below the window makes no comparator
edge and stands as a gap, down to 2 ns for a comparator that chatters near its
threshold. pd rises inside pulses, in the wake and after the train, and in
half of the sequences pd_analog forces the comparators low 1, 3 or 10 ns
later. Reads of 12 bits or of 0 to 30 bits start and end in both phases of
clk. Some sequences add a power-down with a read inside the wake, clk stopped
in the wake or while counting, a reset in the wake or inside a pulse, and runs
of ones on sin that make the counter wrap. No hit edge meets a clk edge or
another bench edge, so the result does not depend on the simulator's event
order. The run takes about 5 s.

The planted fault ``tests/faults/logic_above_window_counted.patch`` clocks the
veto's clear flop by the fall of hit_h, so a pulse above the window whose hit_h
falls before its hit_l is counted. On a patched copy the random testbench
reports 562 failures and the directed ones 45.

Implementation
--------------

``make flow`` runs ``flow/run.sh``, which places and routes ``pixel_logic``
with the kit's OpenROAD flow for ihp-sg13g2. Yosys reads the RTL with its
slang front end, timing is repaired at the slow and fast corners once the
clock tree is built, and the routed layout is timed at each corner in an
OpenROAD session of its own with 5 % early and late derates. The script prints
the worst setup and hold slack over both corners, the detailed-routing
violation count, the leakage at typical and the register count. Both corners
use the one SPEF that the flow extracts.

============================= ======== ===============================
Figure                        Result   Note
============================= ======== ===============================
setup slack                   4.317 ns slow (6.439 ns at fast)
hold slack                    0.134 ns fast (0.282 ns at slow)
routing violations            0        detailed routing
leakage                       39.4 nW  typical Liberty
registers                     32       31 flip-flops and 1 latch
============================= ======== ===============================

The figures come from ``signoff sim signoff/sabcountpixel.toml flow`` on this
RTL (layout). The die is 138 by 138 um at 25 % utilisation with 200 cells.

Clocks and asynchronous paths
-----------------------------

The logic has no synchroniser. Its clocks are constrained in
``flow/constraint.sdc`` as follows.

============== ================================================================
Clock          Definition
============== ================================================================
clk            port, 100 ns
hit_l          port, 3 us period, high for 50 ns
hit_h          port, 3 us period, high from 10 to 40 ns, inside hit_l, because a
               pulse crosses the upper threshold only between its two crossings
               of the lower one
acknowledge    generated from hit_l on the gate hit_l or not window_open
strobe         generated from the clock pin of count_request, inverted, on the
               exclusive-or of request and acknowledge
count_shift    generated from clk on the counter's clock gate, after the tree is
               built
count_strobe   generated from the strobe on the same gate, physically exclusive
               with count_shift, because pd holds shift_enable low while
               counting and the window closed while shifting
============== ================================================================

The 50 ns is the shortest time over the lower threshold that the timing
covers. A pulse that only grazes the threshold can be shorter, and its count
then depends on gate delays, in the same way as its crossing depends on noise.

================================================ ==============================
Path                                             Handling
================================================ ==============================
hit_l rise to fall (started, count_request)      timed in the hit_l clock
hit_h to the fall of hit_l (veto)                timed through the nested
                                                 waveforms, 40 ns
count_request to count_acknowledge               handshake, timed between the
                                                 related clocks
window_open to the flag clears, the acknowledge  level that changes once per
gate and qualified                               wake, bounded to 10 ns, no
                                                 hold check
rst_n and pd to the hit and count registers      bounded to 10 ns, no removal
                                                 check, because each register
                                                 holds its reset value while the
                                                 window is closed
count register to the count and sout ports       bounded to 10 ns, no hold check
count_shift and count_strobe                     exclusive group
shift clock gate (latch and gate)                data check, shift_enable must
                                                 settle between the falling clk
                                                 that opens the latch and the
                                                 next rising edge
================================================ ==============================

The asynchronous paths are checked by the bounds above in the flow's timing,
and their behaviour by the testbenches: the arming races by ``tb_arming``, pd
against the hits by ``tb_powerdown`` and the random testbench, and reset by
``tb_reset``.
