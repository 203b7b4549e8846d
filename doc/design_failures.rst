=========================================
Channel-select filter: design failures
=========================================

Each note below records a design failure met while building the filter, its
cause and its fix. Figures name the run that made them and whether they come
from the schematic, the model or an extracted layout.

1 Whole-filter operating point
==============================

The first whole-filter transient stopped in its operating point ("Transient op
failed, timestep too small"). Most nodes of a switched-capacitor filter touch
only capacitor plates and open switches, so no DC solution is defined. The
whole-filter benches now start from zero charge with ``uic`` and ramp both
supplies over 50 ns, which is also the power-up that the circuit sees.

2 Bench load switch
===================

With the next stage modelled by an ideal voltage-controlled switch on the
sample strobe, the transient stopped at 1.2 us with a time step of 2.5e-21 s
at that switch (schematic, typical, response bench with reltol 1e-4). The
hysteresis of the ideal switch stalls on the slow strobe edges. The bench now
models the next stage's switch as a smooth 200 ohm conductance controlled by
the strobe.

3 Simulation cost
=================

The cost of a whole-filter run was measured first, with one ngspice thread at
typical on the schematic, from power-up over 1.5 or 1.6 us (wake-up
included), on an otherwise idle machine unless the table says otherwise.

.. list-table::
   :header-rows: 1

   * - run
     - netlist
     - solver
     - CPU s per simulated us
   * - first rough filter
     - 34 local phase drivers, logic as transistors
     - gear, reltol 1e-4, sparse
     - 167
   * - shared drivers
     - 13 phase drivers, logic as transistors
     - gear, reltol 1e-4, sparse
     - 113
   * - shared drivers
     - 13 phase drivers, logic as transistors
     - gear, reltol 1e-3, sparse
     - 69
   * - shared drivers, ideal phase sources
     - as above without the logic
     - gear, reltol 1e-3, sparse
     - 32
   * - early and late lines
     - late lines from kit delay cells and drivers
     - gear, reltol 1e-3, sparse
     - 148
   * - early and late lines
     - late lines from phase_delay
     - gear, reltol 1e-3, sparse
     - 117
   * - early and late lines
     - late lines from phase_delay
     - trapezoidal, reltol 1e-3, KLU
     - 68
   * - early and late lines, machine loaded with 8 runs
     - late lines from kit delay cells and drivers
     - gear, reltol 1e-3, sparse
     - 156

The first rough filter cost 167 s per simulated microsecond. Sharing the phase
drivers of the numerator cells and the summer, ngspice's default reltol, late
lines from two hv inverters rather than delay cells and drivers, and KLU with
the trapezoidal rule bring the present filter to 68 s/us. KLU with the
trapezoidal rule gave the same held outputs as gear with the sparse solver
to 0.2 mV over the first 1.6 us. Run alone, the logic cost 29 s/us
(gear, reltol 1e-4), and without it the filter ran at 32 against 69 s/us,
so the logic takes about half of a whole-filter run. That is above the
quarter at which the plan co-simulates the logic through d_cosim in the long
benches. The logic stays as transistors in this revision, and the cut is
listed as pending. With eight runs at once a run costs about twice as much
as on an idle machine.

The record lengths follow from that cost. Tones start 0.75 us after enable
with an 8-sample raised-cosine onset. On the ideal filter (Python) the
coherent reading is then within 0.001 dB for fs/20 after 20 samples, 0.04 dB
for the edge tone after 40 and 0.07 dB for the stopband tone after 60, so the
response bench reads 20 samples after 20, the edge bench 20 after 40 and the
stopband bench 40 after 60 (100 output samples).

4 Feedback factor with plate parasitics
=======================================

The count search first assumed a flat 0.25 pF on each virtual ground. With the
plate and switch parasitics counted per capacitor (Python loop table of
python/chfilter/loops.py, no simulation), cell 5's C12 to C13
transfer came out at a feedback factor of 0.398 and cell 3's at 0.357. The
plate estimates were also too high (5 % bottom plate against 0.5 % from the
kit's Metal5 area capacitance). The search now counts the parasitics of every
capacitor, with the bottom plate at 1 % and the top plate at 0.5 %, and cell
5's C13 went from 7 to 8 units. Every cell transfer now has a feedback factor
of 0.40 or more (``test_cell_loops_keep_beta_of_0_4_with_parasitics``).

5 Output feedback capacitor reset into a live virtual ground
============================================================

The first cell netlists kept the top plate of C22 on the virtual ground and
reset C22 by joining its bottom plates in phase 2. A one-sample pulse through
cell 1 alone (schematic, typical, ideal phase sources) gave taps that
accumulated (0.0122, -0.0373, -0.0992, then -0.0995 for good) instead of
returning to zero. Joining the bottom plates dumped C22's charge into the
transfer that the OTA makes in phase 2. C22 now leaves the virtual ground for
vcmi while it is reset, and the same pulse gives 0.0121, -0.0494, -0.0621 and
then -0.0005.

6 Floating common mode of the virtual grounds
=============================================

With the bottom plates of each dumping pair joined together, rather than tied
to a reference, the common mode of the virtual grounds swung by up to 0.1 V
from phase to phase in the same cell-1 run, because every transfer moved
common-mode charge. The dumping bottom plates now go to vcmo. The virtual
grounds then stayed between 0.52 and 0.55 V against vcmi at 0.53 V.

7 Signal-dependent charge injection
===================================

The first whole filter on transistors with every block in place (schematic,
typical, response bench) read 0.42 dB of passband error at fs/20, against
0.3 dB allowed. The cell-1 pulse run put most of it in the switches. The three
taps were 2.3 %, 1.3 % and 0.5 % low. With ideal switches in the same
run they were 0.25 %, 0.47 % and 0.09 % low, and doubling every switch width
made them worse. The bottom-plate switch of each capacitor injected a
signal-dependent share of its channel charge while the top plate was still
connected. Every top-plate switch now runs on an early phase line and every
bottom-plate switch on a late line, two kit delay cells behind, and the held
capacitors got top-plate switches of their own. The taps of the same run came
to 0.65 %, 0.70 % and 0.22 % low.

8 OTA common mode at reset and with scale
=========================================

In the whole filter the output common mode sat near 0.42 V after 9 us
(response bench, typical) and between 0.11 and 0.17 V in the wake-up bench,
against vcmo at 0.59 V. An OTA alone with 4 pF of feedback and input
capacitance (schematic, typical) showed three causes. The CMFB reference was
the 10 uA bias diode rather than the gate voltage that the folding sinks
need, so with rst high the sinks pulled the outputs down to 0.07 V through
the reset switches, and the floating virtual grounds rose with the outputs
after release. The device models stop scaling current with width above about
10 um per finger, and the widths grew with k at a fixed finger count, so the
mismatch grew with k (settled common mode 0.61, 0.56 and 0.48 V at k of 0.85,
1.6 and 2.15). The CMFB switches also dumped their channel charge onto the
CMFB node. The OTA now takes its finger count from k, refers the CMFB to a
replica of one sink finger with its share of source and tail current, and
opens the CMFB switches on the sense side first. The settled common-mode
error is below 1 mV at typical and below 3 mV at the other corners for k from
0.8 to 2.2 (benches/ota_cm.sp, schematic). At k of 1.6 and above the outputs
are still settling when rst falls at the corners, by up to 39 mV.

9 Phase margin of the light-load transfers
==========================================

With the full scaled current the OTA of cell 2 (k = 2.15) reached 53.4 deg in
its C12-to-C13 transfer, whose output load is under 0.4 pF (stability bench,
typical, schematic). Every output now carries a fixed 0.3 pF x k, and the
least margin at typical rose to 56.4 deg.

10 Phase slip with delay cells on the phase lines
=================================================

With the late lines made from kit delay cells on the logic phases, the sample
strobe of the typical response run came 312.5 ns after the one before, once,
near 1.1 us, and kept the new alignment (schematic, typical). The cause was
not isolated. Each logic phase then drove two more delay-cell inputs besides
its drivers. The late lines now come from the hv lines through phase_delay,
and two 1.6 us runs with it (gear and trapezoidal) showed no slip.

11 Rows still missed
====================

The rows below are missed by this first cut and stand in the pending list.
Each entry gives the attempts so far with their figures.

.. list-table::
   :header-rows: 1

   * - row
     - attempt
     - figure (schematic)
   * - function_typical
     - first whole filter on transistors, first OTA and bias generator
     - 0.42 dB at typical
   * - function_typical
     - early and late phase lines from delay cells, OTA with replica CMFB
       reference
     - 0.300 dB at typical (gear, sparse)
   * - function_typical
     - late lines from phase_delay, OTA output load, trapezoidal with KLU
     - 0.349 dB at typical (CI run)
   * - wakeup
     - first OTA CMFB
     - output common mode never settled within 2.6 us at typical
   * - wakeup
     - OTA with replica CMFB reference
     - 1377 ns at typical
   * - wakeup
     - OTA output load, trapezoidal with KLU
     - 1312 ns at typical, 1627 ns at slow_hot (CI run)
   * - powerdown
     - phase_gen delay cells wired backwards on the top level
     - 2749 uA at fast_hot
   * - powerdown
     - delay cells fixed
     - 3.43 uA at fast_hot
   * - powerdown
     - late lines from phase_delay
     - 3.17 uA at fast_hot (CI run)
   * - noise
     - OTA with boosted cascodes
     - 456 uVrms at typical and 85 C, 410 uVrms of it from the OTAs

The power-down current is leakage of the wide OTA devices (0.41 uA for the
OTA of cell 2 at fast_hot) and the gated clock pin of the logic (0.67 uA with
its leakage). The OTA noise is 13 nV/rtHz input-referred at slow_hot against
about 6 nV/rtHz that the 120 uVrms budget allows.

12 Integration stalls and phase slips in the CI run
===================================================

The clean-clone CI run of commit 1d5fd45 took 60 minutes and ended in SIGNOFF
FAIL. The damped trapezoidal rule stopped with "timestep too small" on the
clock or enable node in five whole-filter runs (edge at typical and fast_hot,
one edge mismatch sample, startup at slow_hot and slow_cold, wakeup at
slow_cold). The short benches now use gear with KLU. With it the wake-up
run at slow_cold completes (1000.1 ns, signoff sim), while the start-up run at
slow_cold still stalls on the clock node at 265 ns, during the supply ramp. In three runs (response
and stopband at fast_hot, one edge mismatch sample) the sample strobe came
312.5 ns after the one before, once or several times, so the phase sequence
lost a clock. The stopband reading at fast_hot, 14.5 dB off the ideal, comes
from such a slip inside its record. The cause is not found yet and stands in
the pending list.

The edge error before trim came to 1.6 dB at slow_cold and 4.2 dB at slow_hot,
far beyond the 0.2 dB budget. Near the passband edge the response follows the
pole radius, which the gain and settling errors of cell 5 and the summer move.

13 Cell taps and the passband error
===================================

Each FIR cell and the summer has a tap testbench (benches/tap_cell1.sp to
tap_cell5.sp and tap_summer.sp, configuration benches tap_cell1 to tap_summer).
The block runs on transistors with the bias generator, its phase drivers and
late lines as on the top level, and a sampling branch of the next stage as its
load. The switch gates of the other blocks are capacitors on the shared phase
lines, so the lines carry the load that they carry in the filter. The phases
come from bench sources with 0.5 ns edges and 2 ns between the 50 % points of
one phase falling and the next rising. The common-mode reset is held for six
clocks after the bias enable, as the phase generator holds it. A differential
pulse of 0.2 V, one sample long and of each sign in turn, reaches the block
through 1 kohm per side. The output is read at the fall of the phase in which
the next stage samples it, and python/chfilter/taps.py fits the taps, one
further tap (the tail), an offset and a drift to the readings. Each run covers
4.1 us and costs 42 to 75 CPU s. With the maximum step halved to 0.25 ns and
reltol at 1e-4, the cell-1 taps moved by 0.005 % at most (typical).

The whole-filter response follows from the taps (``taps.errors_db``). Before
any change the taps predicted the whole-filter figures of the CI run closely,
as the table shows (schematic, tap benches against the response and edge
benches of the CI run).

.. list-table::
   :header-rows: 1

   * - corner
     - fs/20 error, taps
     - fs/20 error, CI run
     - fs/5 error, taps
     - fs/5 error, CI run (edge bench, code 8)
   * - typical
     - -0.360 dB
     - 0.349 dB
     - -1.70 dB
     - run stalled
   * - slow_hot
     - -1.23 dB
     - 1.27 dB
     - -4.71 dB
     - 4.24 dB
   * - slow_cold
     - -0.431 dB
     - 0.42 dB
     - -2.12 dB
     - 1.64 dB

13.1 Summer output against its load
-----------------------------------

At typical the summer's two taps were both 3.58 % low, and the summer carried
-0.292 dB of the -0.360 dB at fs/20. Cell 5 took Y with its 9 pF C10 in
phase 3 alone. Connecting that capacitor, still at vcmo, pulled the settled
summer output from 0.200 to 0.11 V (differential) at the start of phase 3,
and with about 14 pF of load and a feedback factor of 1/3 the output
recovered with a time constant near 20 ns, so 3.6 % was missing at the end of
the phase. C10 of cell 5 now samples over phases 2 and 3. It then loads the
summer from the start of its transfer, when the output leaves its reset, and
the summer settles into it over both phases. The output pin's 1 pF next stage
still joins in phase 3 and leaves the tail of -0.3 %. The summer loop of
python/chfilter/loops.py carries the load in phase 2 as well. The stability
bench at typical still reads 56.4 deg as the least margin, and 80.8 deg for
the summer in phase 2 (signoff sim, schematic).

13.2 Taps after the change
--------------------------

The table lists the whole-filter errors predicted from the taps with the
summer change, and the part of each that goes away when one block's taps are
set to the ideal (schematic, tap benches, signoff sim). The typical row before
the change is given for comparison. Cell 5 runs at trim code 8, which is
0.27 % above the typed-in C21.

.. list-table::
   :header-rows: 1

   * - corner
     - fs/20 error
     - fs/5 error
     - fs/20 part of cells 1, 3, 4, 2
     - fs/20 part of cell 5
     - fs/20 part of the summer
     - fs/5 part of cell 5
     - fs/5 part of the summer
   * - typical, before
     - -0.360 dB
     - -1.70 dB
     - -0.022, -0.022, -0.020, -0.025
     - +0.020
     - -0.292
     - -0.233
     - -1.29
   * - typical
     - -0.124 dB
     - -0.440 dB
     - -0.022, -0.022, -0.020, -0.025
     - +0.015
     - -0.050
     - -0.145
     - -0.146
   * - slow_hot, before
     - -1.23 dB
     - -4.71 dB
     - -0.150, -0.142, -0.131, -0.150
     - +0.029
     - -0.690
     - -0.698
     - -2.93
   * - slow_hot
     - -0.746 dB
     - -2.58 dB
     - -0.150, -0.142, -0.131, -0.150
     - +0.018
     - -0.191
     - -0.645
     - -1.05
   * - slow_cold, before
     - -0.431 dB
     - -2.12 dB
     - -0.030, -0.029, -0.028, -0.035
     - +0.023
     - -0.334
     - -0.301
     - -1.57
   * - slow_cold
     - -0.168 dB
     - -0.727 dB
     - -0.030, -0.029, -0.028, -0.035
     - +0.016
     - -0.063
     - -0.176
     - -0.356
   * - fast_hot
     - -0.068 dB
     - -0.410 dB
     - -0.014, -0.014, -0.012, -0.014
     - +0.016
     - -0.029
     - -0.107
     - -0.195

At typical every tap of the numerator cells is 0.2 to 0.6 % low. Phase by
phase, the transfers of phases 2 and 4 settle to the OTA's gain error
(0.05 %), while the heavily loaded transfers of phases 1 and 3 still settle
with time constants of 8 to 9 ns at the end of the phase (cell 1). The
transfer starts when the late line closes the bottom plates, 5.6 ns into the
phase, so about 58.6 ns are left. At slow_hot every block loses 1.5 to 3.3 %
more, which is the OTA's gain at that corner.

13.3 Other attempts
-------------------

The table lists the other changes that were tried on the tap benches at
typical and not kept (schematic, signoff sim). Each predicted figure uses the
changed block with the other blocks as in Section 13.2.

.. list-table::
   :header-rows: 1

   * - change
     - taps
     - predicted fs/20 error
     - reason not kept
   * - every switch twice as wide (cell 1)
     - 0.55, 0.48 and 0.31 % low
     - -0.121 dB
     - small gain for twice the switch drive current
   * - cell 1 OTA at k = 1.3 instead of 0.85
     - 0.26, 0.20 and 0.12 % low
     - -0.108 dB
     - 0.23 mA more on vdd
   * - summer OTA at k = 1.4 instead of 1.05
     - 0.15 % low, tail -0.17 %
     - -0.097 dB
     - 0.18 mA more on vdd
   * - late lines that rise with the early line and fall late (first
       inverter of phase_delay 0.8 um x k wide)
     - cells 0.02 to 0.04 % better, summer 0.06 % worse
     - -0.111 dB
     - 0.013 dB for a timing change of a shared cell
   * - summer loop kept closed through phase 4
     - unchanged
     - -0.124 dB
     - no effect

13.4 Whole-filter run
---------------------

The response bench at typical with the summer change (signoff sim, schematic,
876 CPU s) gave no figure. Its sample strobe came 312.5 ns after the one
before at 9.40 us, inside the read window, so read_tone.py refused the record.
This is the phase slip of the pending list, now seen at typical with a 2 ns
maximum step. The same deck with a 0.5 ns maximum step (1053 CPU s) ran
without a slip but stopped at 10.645 us with "timestep too small" on node
clk, 1 ns short of its read window. Read against the ideal filter driven by
the same stimulus over the last 20 clean samples, the two records give
-0.114 dB (4.65 to 9.40 us) and -0.109 dB (5.65 to 10.40 us). Those two
readings agree with the -0.124 dB that the taps predict, but they are not
the bench's own figure.

14 Phase slip at typical with a stiff clock pin
===============================================

The response bench with the first-cut deck (logic as transistors, clock
through 100 ohm into the gate, 2 ns maximum step) slipped one clock at
3.02 us at typical (signoff sim, schematic). The old reader checked the strobe
only inside its read window and had passed such records. Every whole-filter
reader now refuses any strobe period other than 250 ns after ready, over the
whole record. Clock and enable now reach their pins through 50 ohm into 1 pF
of pad, ESD and wire capacitance (estimate), and the whole-filter benches
co-simulate the logic (Section 16), which removes the slips.

15 Short records at the passband edge
=====================================

The edge tone sits at the pole angle, so the transient of the pole pair
shares its frequency and a DFT cannot separate them. On the ideal filter with
its loop gain scaled by 1.03 to 1.08 and its numerator by 0.97 to 1.03
(Python, no simulation), the plain reading after 40 samples of settling was
up to 0.13 dB off the steady state at 800 kHz, and the 60-plus-40 stopband
reading up to 0.21 dB. The reader now fits the tone, one decaying pole pair
and an offset to the held samples, with the pole searched near the ideal
one. Once the onset and the 12-sample memory of the numerator cells have
passed, the same cases read within 2e-4 dB after 16 samples of settling. The
response and edge records went from 10.95 and 15.95 us to 9.95 us with a
4-sample onset. The stopband record keeps its 100 output samples. The
response bench read 0.3479 dB with the fitted reading against 0.349 dB with
the old one on the same circuit (signoff sim, typical, schematic).

16 Logic co-simulated through d_cosim
=====================================

The gate netlist runs in Icarus with SDF from the kit Liberty, scaled so that
the non-overlap gap matches the transistor runs of benches/logic_alone.sp
(1.95, 2.97, 2.53 and 1.65 ns at typical, slow_hot, slow_cold and fast_hot).
The output bridges take the edges and the supply current of the same runs.
Two ngspice behaviours needed care. Any XSPICE device tightens trtol from 7
to 1 for the whole circuit, which cost the time that the logic saved, so the
configuration sets xtrtol to 7. Bridge delays of a few picoseconds gave
"time reversal" and dropped edges, so the logic's outputs lag by 1 ns, alike
for every edge. A 5 us response record at typical cost 43 CPU s per simulated
us against 100 with the logic as transistors at a 0.5 ns step, and the held
outputs of the two differed by 0.26 mV at most (logic_compare make target,
schematic). The full response bench read 0.3455 dB co-simulated against
0.3479 dB with the transistor logic at 2 ns.

The co-simulated logic does not come back after an ngspice reset ("mismatched
XSPICE/co-simulator input counts"), so the wake-up and start-up variants now
run each in its own ngspice process (benches/variants.py).

17 Cost of the loop bench
=========================

The stability and noise benches ran one 3 us transient and operating point
for each of 23 loops, 6.5 CPU minutes per corner at typical, and the planted
compensation fault repeats the stability bench at every corner. One transient
per OTA with every phase's loops altered in the same run gives the same
margins (56.42 and 74.02 deg at typical) in 1.6 CPU minutes.

18 Start-up at slow_cold
========================

With the clock and enable on pin loads and the logic co-simulated, the
start-up bench at slow_cold no longer stalls (signoff sim, schematic). It
shows a real fault. With the core rail first, vcmo settled at 0.951 V against
0.633 and 0.666 V in the other two orders, the output common modes sat at
about 1.0 V and the core current was 3.33 mA against 3.76 mA, so two orders
count as failures. The vcmo path of the bias generator does not reach its
operating point when the core rail comes up 0.5 us before the driver rail at
slow_cold. It stands in the pending list.

19 Aliased harmonic in the stopband reading
===========================================

The first clean-clone CI run with the fitted reading (commit 8a2cd39 with its
merges, schematic) gave no stopband figure at any corner, because the fit
residual was 0.2 to 2.2 times the tone. The stopband tone leaves about
0.3 mV at the output, and the 0.6 V input's third harmonic, aliased to
400 kHz inside the passband, reaches 0.08 to 0.9 mV there. The stopband
reading now fits the aliased second and third harmonics beside the tone and
the pole pair, and accepts a residual of a quarter of the tone. Read again
from the same records, the stopband error is 0.31 dB at typical, 1.93 dB at
slow_hot, 0.39 dB at slow_cold and 0.34 dB at fast_hot against 3 dB, with
about 66 dB of attenuation.

20 Cost of CI
=============

The clean-clone CI run of the first cut took 82 minutes and 568 CPU-minutes
on 8 cores. With the logic co-simulated, shorter tone records, the loop bench
cut to one transient per OTA and the tap benches moved to a make target, the
run of commit 8a2cd39 with its merges took 49 minutes on the same machine.
Its benches took the CPU minutes below, summed from the start and end of each
single-threaded run with eight runs at once.

.. list-table::
   :header-rows: 1

   * - bench
     - runs
     - CPU minutes
   * - stopband
     - 4 x 25.95 us
     - 136.0
   * - edge
     - 7 x 9.95 us
     - 72.5
   * - response
     - 4 x 9.95 us
     - 50.1
   * - startup
     - 12 x 3 us
     - 41.1
   * - wakeup
     - 8 x 2.6 us
     - 29.1
   * - noise
     - 4 corners at 85 C
     - 13.3
   * - stability
     - 4 corners
     - 11.1
   * - powerdown
     - 1 x 2 us, logic as transistors
     - 2.4
   * - flow
     - 1
     - 1.9

That is about 360 CPU-minutes, 62 to 104 CPU seconds per simulated
microsecond with eight runs at once against 43 with one or two. On a 2-core
machine it would still take more than the 120 minutes that CI is given, so
the cost stands in the pending list. Raising xtrtol from 7 to 30 cut a
3 us record by 30 % but moved the edge figure at typical from 0.284 to
0.243 dB (signoff sim, schematic), so it is not used.

21 Output common-mode buffer too weak
=====================================

The start-up runs of Section 18 showed that vcmo was wrong in every order at
slow_cold, not only with the core rail first. Read at 3 us in the clean-clone
CI run of 1b9a6f0 (schematic), it sat at 0.662 V with both rails together
against 0.54 V set by its divider, and at 0.598 V against 0.66 V at fast_hot.
A run of the core-first order at slow_cold with the buffer's inner nodes saved
(signoff sim, schematic) showed the cause. The follower's drain sat at the
rail, so the pull-down gate stopped at 0.567 V and the pull-down could sink no
more than its quiescent current, while the switched capacitors pumped charge
into vcmo and it drifted up by about 50 mV per microsecond. In a flipped
follower the bias current is also all that the output can source.

The bias of the buffer went from 10 to 50 uA, the follower from 4.5 to
22.5 um at the same density, and the pull-down from 10 to 40 um. In the same
run vcmo then settled at 0.521 V with the core rail first and 0.519 V with
both rails together, and the start-up bench at slow_cold counted no failure
(signoff sim, schematic, with the CMFB change of Section 22), against two.
The core current rose from 3.76 to 3.81 mA at slow_cold.

22 Slow common-mode settling after release
==========================================

In the wake-up bench at typical (clean-clone CI run of 1b9a6f0, schematic) the
pole cell's output common mode fell by a factor of 0.67 per sample after the
release, from 16.7 mV at 563 ns to 5.0 mV at 1313 ns, so wake-up took
1313 ns. 0.67 is cc/(cc + cs) of the switched-capacitor CMFB, refreshed once
per sample, and the error it removes is that of the replica that sets cmc
during the reset. These were the attempts, each one wake-up bench at typical
(signoff sim, schematic).

.. list-table::
   :header-rows: 1

   * - cs against cc
     - last common mode within 5 mV
     - wake-up
   * - 0.5 (as built)
     - pole cell, 1313 ns
     - 1313.5 ns
   * - 2
     - pole cell, 1063 ns
     - 1063.5 ns
   * - 4, with the buffer of Section 21
     - summer, 813 ns
     - 813.5 ns

The OTA of Section 24 replaced this change. Its common-mode loop crossed into
the NMOS booster's resonance with cs at 300 fF, so cs is back at 100 fF x k
there, and the wake-up with that OTA is given in Sections 36 and 37.

23 Cost per simulated microsecond
=================================

A 3 us record of the response deck at typical (signoff sim, schematic,
co-simulated logic) took 176 s with 5459 accepted and 1018 rejected time
points, 87 % of it in device evaluation. The options were tried on that
record, with the held outputs compared strobe by strobe against it.

.. list-table::
   :header-rows: 1

   * - options
     - CPU seconds
     - largest held difference
   * - as built (reltol 1e-3, chgtol 1e-14, 2 ns step limit)
     - 176
     - reference
   * - 5 ns step limit
     - 161
     - 2 uV
   * - chgtol 1e-13
     - 133
     - 1 uV
   * - chgtol 1e-13, 5 ns step limit
     - 121
     - 2 uV
   * - the same with vntol 1e-5, abstol 1e-10
     - 121
     - 2 uV
   * - chgtol 1e-12
     - 25
     - no strobe left, the phases were lost

The whole-filter decks now use chgtol 1e-13 and a 5 ns step limit. The full
response record at typical moved from 0.1079 to 0.1064 dB with them. Reading
fewer samples at the edge was also tried on the CI records of 1b9a6f0: 16
instead of 20 samples moved the edge figure by up to 0.015 dB (slow_cold), and
a shorter settling made the fit fail, so the records stay as they are.

The common modes did not take the same options. In the wake-up bench at
slow_hot (signoff sim, schematic, en just before a clock edge) the pole
cell's output common mode wandered by 2 to 4 mV from sample to sample with
chgtol 1e-13 and the 5 ns limit, and wake-up read 1253 ns. The same run with
the default chgtol and the 2 ns limit decayed smoothly (8.7, 4.0, 1.8, 0.8 mV
at successive samples) and read 1003 ns. The small CMFB and gate nodes carry
charges near 0.1 fC, so the wake-up and start-up decks keep the default
options. The differential held outputs did not show the wander.

24 OTA gain over the swing at 1.08 V
====================================

The OTA of the first cut gave 71.1 dB at zero output, 61.7 dB at +/-0.25 V
and 45.8 dB at +/-0.3 V per side at slow_hot (OTA gain bench, k = 1,
schematic). Its operating points at that corner showed the NMOS side to be
the limit. The folding sinks sat at 0.186 V with a saturation voltage of
0.187 V (intrinsic gain 12), the input device of each NMOS booster had
0.17 V across it and gave 26 dB, and at 0.29 V on the output the NMOS
cascode had 0.105 V and an intrinsic gain of 4.7.

The OTA of the interrupted rework was taken as it stood. It has thick-oxide
sinks, tail and sources, a wider input pair (300 um by 0.3 um per k), folded
NMOS boosters with thick-oxide cascodes and PMOS loads, and 0.7 pF x k of
output compensation. Its gain over the swing is given in the table below
(benches/blocks.toml ota_gain, k = 1, schematic, vcmo from the bias
generator). The curve is symmetric to the printed digits.

.. list-table::
   :header-rows: 1

   * - corner
     - vcmo
     - 0 V
     - +/-0.15 V
     - +/-0.25 V
     - +/-0.3 V
   * - typical
     - 0.588 V
     - 97.3 dB
     - 97.0 dB
     - 96.1 dB
     - 93.5 dB
   * - slow_hot
     - 0.516 V
     - 87.7 dB
     - 87.2 dB
     - 79.6 dB
     - 57.0 dB
   * - slow_cold
     - 0.522 V
     - 96.6 dB
     - 96.3 dB
     - 95.6 dB
     - 92.4 dB
   * - fast_hot
     - 0.591 V
     - 94.6 dB
     - 94.3 dB
     - 90.8 dB
     - 81.0 dB

The swing that the cells use (0.25 V per side) therefore holds 76 dB at
every corner. At slow_hot the plan's +/-0.3 V does not. There the low output
reaches 0.216 V, while the folding node is held at 0.20 V, so the NMOS
cascode is left with 15 mV. Each 0.1 % of gain error in the pole loop moves
the passband edge about 0.03 dB (``sizing.edge_shift``), so 79.6 dB with a
feedback factor of 0.4 costs 0.008 dB.

PMOS sources 1.5 times wider (57 uA instead of 37 uA per side at slow_hot)
were tried for slew. They took the gain at +/-0.25 V down to 76.6 dB at
slow_hot, and moved the summer's taps by only 0.09 % (tap_summer, slow_hot,
schematic), so they were not kept.

25 OTA noise and its estimate
=============================

The noise bench took the 1 MHz density, which holds flicker noise, as the
white level of the whole aliased band. The estimate now folds the white
floor (the least density from 1 to 30 MHz) over pi fc / 2 and adds the excess
of the 1 kHz to 800 kHz density over that floor without folding. The bench's
1 Gohm and 100 Mohm DC paths are noiseless, because below 10 kHz their
current noise on the virtual grounds outweighed the OTA. The noise bench
prints the five largest device contributions at the white floor, weighted
by each block's share of the OTA noise.

With the OTA of Section 24 the noise bench gives the figures below (noise
bench at 85 C, schematic). The input pair makes 39 to 43 % of the OTA noise
power at the white floor, the sinks 24 to 27 % and the PMOS sources about
7 %. At k = 1.6 and slow_hot the white floor is 6.5 nV/rtHz and the in-band
density 14.5 nV/rtHz, and 80 % of the 1 kHz density comes from the input
pair's flicker noise.

.. list-table::
   :header-rows: 1

   * - corner
     - kT/C
     - OTA
     - total
   * - typical
     - 200.1 uVrms
     - 314.6 uVrms
     - 372.8 uVrms
   * - slow_hot
     - 200.1 uVrms
     - 317.9 uVrms
     - 375.7 uVrms
   * - slow_cold
     - 200.1 uVrms
     - 317.9 uVrms
     - 375.7 uVrms
   * - fast_hot
     - 200.1 uVrms
     - 351.7 uVrms
     - 404.6 uVrms

The 250 uVrms limit is missed. With 200 uVrms of kT/C it leaves 150 uVrms
for the OTAs, half of the present figure. A lower figure needs less folded
noise (lower crossovers, which settling forbids at the present currents),
more input gm per unit of noise, and a larger input pair area for the
flicker part.

26 OTA leakage in power-down
============================

The powerdown bench read 3.31 uA at fast_hot against 2 uA, most of it from
wide thin-oxide OTA devices with the full rail across them. In the OTA of
Section 24 every path from vdd to vss passes a thick-oxide device, and every
bias mirror reaches its diode through a thick-oxide switch on en. One OTA at
k = 2.15 in power-down draws 0.040 uA at fast_hot against 0.470 uA before
(ota_powerdown, schematic). The powerdown bench reads 1.21 uA at fast_hot
(1.19 uA on vdd, schematic).

27 Passband error at slow_hot
=============================

With the OTA of Section 24 as taken, the response bench gave 0.011 dB at
typical (4.588 mA on vdd) and 0.305 dB at slow_hot against 0.3 dB, from
0.110 and 0.746 dB before (schematic). The tap benches at slow_hot predicted
-0.342 dB at fs/20, spread over every block (0.06 dB for each numerator
cell, 0.11 dB for the summer). The summer's output was still rising with a
time constant of about 26 ns at the end of phase 3, while at typical it had
settled within 15 ns. The table lists the changes tried on the summer's taps
at slow_hot (tap_summer, schematic).

.. list-table::
   :header-rows: 1

   * - change
     - summer taps
     - kept
   * - none, OTA of Section 24
     - 1.79 % low
     -
   * - PMOS sources 1.5 times wider (57 uA instead of 37 uA)
     - 1.70 % low, gain at +/-0.25 V 76.6 dB
     - no
   * - output compensation 0.3 pF x k instead of 0.7
     - 1.69 % low, common-mode margin 48.9 deg at slow_hot
     - no
   * - every booster current doubled
     - 1.83 % low
     - no
   * - tail 330 uA x k instead of 300
     - 1.46 % low
     - yes

The OTA of Section 24 at the summer's scale, alone with 4 pF of feedback,
input and load capacitance, settles a 0.1 V step to 0.006 % in 50 ns at
slow_hot. The error is therefore
the linear settling of the OTAs into their real loads, which only more
transconductance shortens. The tail change costs 0.28 mA on vdd at typical.
With it and the capacitors of Section 25, the response bench gives 0.0026 dB
at typical (4.867 mA on vdd) and 0.219 dB at slow_hot (schematic).

28 Model transfer past the gain collapse
========================================

The first model found the settled output of each transfer by four
fixed-point passes of v = q / (1 + 1/(A(v) beta)). Past 0.6 V differential
the OTA gain falls by 10 to 20 dB per 0.1 V (gain bench, typical), and there
the passes swung between a value near the ideal and one near the collapse.
With C13 of cell 1 at 2 units in place of 5 (tests/faults/c13_count_slip.patch)
the model read a THD of -51.1 dBc at 23.3 kHz, where the phase-2 output of
cell 1 peaks near 1.1 V and the OTA has 13 dB left. The transfer now checks
the fixed point and falls back to a bisection of v (1 + 1/(A(v) beta)) = q,
and the same fault reads -26.2 dBc (model bench, typical, schematic).

29 OTA gain over swing at slow_hot
==================================

At slow_hot the OTA gain bench gives 71.1 dB at zero swing, 61.7 dB at 0.5 V
and 45.8 dB at 0.6 V differential, against 76.7, 75.7 and 73.7 dB at typical.
The cells use up to 0.49 V differential at 0.6 Vpp out. The model's THD at
0.6 Vpp out is given below (model bench, schematic). The first four runs are
of commit a895119, the last four of the merge 59cbcd3 with the unit capacitor
arrays and the stiffer output common-mode buffer.

.. list-table::
   :header-rows: 1

   * - circuit
     - corner
     - THD (dBc)
     - worst tone (kHz)
   * - a895119
     - typical
     - -80.2
     - 266.7
   * - a895119
     - slow_hot
     - -60.1
     - 236.7
   * - a895119
     - slow_cold
     - -80.9
     - 266.7
   * - a895119
     - fast_hot
     - -79.0
     - 266.7
   * - 59cbcd3
     - typical
     - -80.4
     - 266.7
   * - 59cbcd3
     - slow_hot
     - -60.4
     - 236.7
   * - 59cbcd3
     - slow_cold
     - -81.0
     - 266.7
   * - 59cbcd3
     - fast_hot
     - -79.2
     - 266.7

The row is met with 10 dB to spare at slow_hot, and the OTA rework for 76 dB
over the swing at every corner would restore the margin.

30 Model against transistors at the passband edge
=================================================

The model follows the measured taps of the six blocks, and its response
equals the one that those taps give within 0.001 dB. At fs/20 it lies within
0.03 dB of the whole filter on transistors at typical, slow_hot and slow_cold.
At the passband edge it reads more loss than the transistors, as the table
below shows for commit a895119. Model figures are from the model bench,
transistor figures from the edge bench at typical and from the CI run of the
earlier edge deck at the other corners (schematic).

.. list-table::
   :header-rows: 1

   * - corner
     - model at fs/20 (dB)
     - transistors at fs/20 (dB)
     - model at fs/5 (dB)
     - transistors at fs/5 (dB)
   * - typical
     - -0.123
     - -0.110
     - -0.440
     - -0.284
   * - slow_hot
     - -0.740
     - -0.746
     - -2.576
     - -2.22
   * - slow_cold
     - -0.168
     - -0.135
     - -0.736
     - -0.372

The CI run printed magnitudes, and their sign is taken to be that of the
model, as the typical edge run confirms. Read as the edge bench reads the
transistors (raised-cosine onset, 20 samples after 16, pole pair fitted), the
model gives its steady-state edge gain within 0.0001 dB at all three corners,
so the short reading is not the cause. The gap of 0.16 dB at typical meets the agreement row,
while the gaps of about 0.36 dB at slow_hot and slow_cold would miss it. With
each block's taps set to the ideal in turn, the summer and cell 5 carry most
of the edge error (0.15 dB each at typical, 0.37 and 0.18 dB at slow_cold),
because the edge lies beside the pole pair and the edge gain moves about
0.4 dB per percent of loop tap there. The tap benches feed the loop blocks
through 1 kohm from ideal phase lines, while in the filter the neighbouring
OTAs drive them on the phases of the logic, and a loop tap that differs by
0.2 to 0.4 % between the two would explain the gap. A tap bench of the summer
and cell 5 together, driven from the cell OTAs on the logic's phase timing, is
the next step.

31 Trim at typical over the mismatch samples
============================================

On commit a895119 the model trims every part at typical to code 10. The
table below gives the edge bench at typical and in its three mismatch samples
(signoff sim, schematic, code from the model).

.. list-table::
   :header-rows: 1

   * - run
     - error at code 8 (dB)
     - error at code 10 (dB)
     - model against transistors (dB)
   * - nominal
     - 0.284
     - 0.279
     - 0.156
   * - sample 1
     - 0.204
     - 0.199
     - 0.198
   * - sample 2
     - 0.336
     - 0.336
     - 0.172
   * - sample 3
     - 0.333
     - 0.325
     - 0.213

Two samples miss the trimmed limit of 0.3 dB and one misses the agreement
limit of 0.2 dB. The trim moves the pole angle, at which the edge gain is
stationary, so it takes at most 0.008 dB off the gain error and cannot
restore what the OTA gain costs. The gain error is the one to close, through
the OTA rework for 76 dB over the swing at every corner.

32 Summer taps after the common-mode buffer change
==================================================

With the stiffer output common-mode buffer and the larger CMFB sampling
capacitor of 576b6bf, the summer's taps at typical fall from 0.38 % to 1.01 %
below their ratio, while the cell taps move by 0.25 % at most (tap runs of the
model bench, schematic). The edge bench of the merge 59cbcd3 gives the figures below (signoff sim,
schematic, nominal samples, code from the model).

.. list-table::
   :header-rows: 1

   * - corner
     - code
     - error at code 8 (dB)
     - error at the code (dB)
     - model against transistors (dB)
     - model, transistor edge gain (dB)
   * - typical
     - 11
     - 0.577
     - 0.570
     - 0.152
     - -4.792, -4.640
   * - slow_hot
     - 15
     - 2.730
     - 2.736
     - 0.393
     - -7.186, -6.793
   * - slow_cold
     - 10
     - 0.715
     - 0.710
     - 0.282
     - -5.060, -4.778
   * - fast_hot
     - 9
     - 0.412
     - 0.409
     - 0.174
     - -4.650, -4.475

The ideal edge gain is -4.063 dB. At slow_hot the model trims to the end of
the bank, where the complex error is least although the gain error grows by
0.006 dB, because the error there is almost all gain.

The model stays within the agreement limit at typical and fast_hot and
follows the loss, but misses it at slow_hot and slow_cold, and the edge
misses the trimmed limit at every corner. The summer sits inside the pole
loop, where the edge gain moves about 0.4 dB per percent of loop tap, so its
0.6 % is most of the 0.29 dB that the edge lost. Why the change costs the
summer more than the cells has not been run down yet.

33 Wiring of the first denominator layout
=========================================

The first layout of the denominator cell gave every net that left its
channel a Metal4 trunk in one field left of all rows, and placed the
transistors in rows by kind alone. The tracks of a net then ran from its
devices to the field and back, so the level-shifter nodes of the phase
drivers carried 250 to 300 fF each against 1 fF in the schematic, and the
cell 17.4 pF of wiring in all (extracted, layout of e5ae337). With that
cell extracted, the response bench read 0.577 dB at typical against 0.110 dB
on the schematic, and 0.333 mA on vddh against 0.160 mA (response, typical,
OTA before Section 24).

The trunk field now serves only the nets that reach the capacitor array. Every
other net rises on Metal4 beside its own terminals, the rows are grouped by
block, and the thick-oxide rows of a block sit side by side. The
level-shifter nodes came down to 17 to 63 fF and the wiring to 9.7 pF, and
the response bench read 0.102 dB and 0.189 mA on vddh (ca9d756, same OTA).

34 Operating point of the extracted cell's loop bench
=====================================================

The cell's loop bench first held the virtual grounds through 1 Gohm, as the
block deck does, and shunted every node with 1 Tohm. At slow_hot and fast_hot
the operating point then fell back to a transient one, which ends long before
the 9 pF plates settle through 1 Gohm: the virtual grounds sat at 0.50 V
against 0.41 V for vcmi, the input pair's tail was squeezed, and two phases
read a common-mode loop gain of 13 dB at 100 kHz against 54 dB, with 54.0
and 44.7 deg of margin. With 1 Gohm shunts the operating point converged
directly, but through 10 Mohm the virtual grounds sat 80 mV low, because the
off switches leak about 16 nA out of each at 85 C. With 1 Mohm on the virtual grounds and 1 Gohm shunts the
operating point converges at every corner, the virtual grounds sit within
12 mV of vcmi, and the bench checks that, and every driven line at its rail,
in each phase. The margins read 72.5 to 75.6 deg (ca9d756, OTA before
Section 24).

35 Common-mode margin of the drawn cell in its idle phase
=========================================================

With the OTA of Section 24 the cell's loop bench reads 55.4, 56.0, 57.6 and
54.7 deg at typical, slow_hot, slow_cold and fast_hot (fe35dc7, extracted,
signoff sim), so fast_hot misses the 55 deg row. Every differential loop has
79 deg or more. The least margin is the common-mode loop of phase 3, in which
the outputs are shorted and ckb holds cs across cc, so the CMFB node sees
both capacitors from the outputs. The block deck holds cka high in every
phase and so never meets this state; its cell 5 rows read 61.8 deg and more
at typical with the earlier OTA (stability, typical, schematic). The
response bench with the cell extracted reads 0.017 dB at typical and 0.192 mA
on vddh, against 0.011 dB on the schematic (Section 27).

36 Common-mode wake-up with the reworked OTA
============================================

With the OTA of Section 24 the wake-up bench gave 1626 ns at typical
(schematic), against 1314 ns in the CI run of the first OTA. The pole cell's
output common mode settled last, closing from about 25 mV to 5 mV over a
microsecond, because the switched-capacitor CMFB with cs at half of cc takes
only a third of its error per cycle. With cs equal to cc (200 fF x k) the
bench gives 1378 ns at typical (final OTA, schematic). The release step of
the OTA common-mode bench rose with it (8.0 mV at typical, 31.8 mV at
slow_hot, 129.7 mV at slow_cold, against 4.4, 19.7 and 75.6 mV with the
smaller cs).

At slow_hot the wake-up bench gives 1878 ns (1753 ns in the CI run of the
first OTA). At slow_cold it gives no figure, with the OTA as taken from the
rework (cs 100 fF x k) and with the final OTA alike, because the output
common mode is still rising at the end of the 2.6 us record (schematic). A
run of the same deck that saves the references (final OTA, slow_cold,
schematic) shows the cause outside the OTA's own loop. vcmo from the bias
generator sits at 0.65 to 0.86 V instead of 0.52 V, and vcmi wanders between
0.33 and 0.51 V. Each OTA holds its CMFB node within 10 mV of its replica
reference, and the outputs follow vcmo 0.04 to 0.14 V above it. In the OTA
block benches, with the bias generator and one OTA, vcmo stays at 0.522 V
at slow_cold. The loading of the vcmo and vcmi buffers by six reworked OTAs
and the cells' switches at slow_cold is therefore the next thing to examine.

The response bench at slow_cold with the final OTA gives no figure either
(schematic, 745 CPU s), because its output samples do not fit a tone beside
one pole pair, where the CI run of the first OTA gave 0.135 dB. The function
rows at slow_cold are therefore lost with this OTA until the references hold.

37 Two CMFB banks
=================

Cs larger than 100 fF x k in any one phase is ruled out by the common-mode
loop of the reworked OTA (Section 36), and larger reset switches on the
outputs (16 um against 4 um) cut the error during the reset from 51.5 to
12.7 mV in the OTA common-mode bench at slow_hot but left the wake-up at
slow_hot at 1563.7 ns (signoff sim, schematic). A second bank of cs, refreshed
in ckb and put across cc in cka, refreshes cc twice a sample with 100 fF x k
in each phase. In the wake-up bench at slow_hot the common modes then close
by about 0.45 per sample instead of 0.65, and wake-up went from 1563.7 to
1188.8 ns, still over 1000 ns (signoff sim, schematic). The least common-mode
margin of the stability bench at slow_hot was 62.6 deg with it. The row stays
in the pending list. What is left is the 25 to 34 mV common-mode step at the
release, which the CMFB then removes sample by sample.

38 Start-up with the driver rail late
=====================================

With the reworked OTA and the buffer of Section 21, the core-first order at
slow_cold failed again (startup bench, signoff sim, schematic): the core
current ended at 2.78 mA against 3.64 mA, every OTA output sat near the core
rail, vcmo rose to 0.84 V and the tails carried no current. The sequencer had
released the common-mode reset before the driver rail arrived, so the reset
switches never acted and the outputs started where the first phases left
them. A supply sense (cells/supply_ok.spice) now holds the phase generator's
enable low until vddh is a thick-oxide threshold above vdd, about 2.0 to
2.2 V over the corners (its own bench, schematic). Its pull-down flows only
while enabled, and it drew 9 nA from vdd at fast_hot with vddh up. A first sense with two
stacked thick-oxide NMOS never pulled its node below the diode's threshold
and held the filter off at slow_cold. With the sense, the start-up bench at
slow_cold counted no failure, with 3.636 to 3.638 mA in all three orders and
vcmo at 0.521 to 0.522 V (signoff sim, schematic).

39 Clean-clone run of the merged design
=======================================

The clean-clone CI run of 5562ad5 (53.5 minutes on 8 cores, 334.4
CPU-minutes) ended SIGNOFF FAIL. The model and edge benches found no gain
points, because the OTA gain bench now prints the swing per side where the
model read the differential output, so the THD, edge and agreement rows had
no figure and the count-slip fault could catch nothing. The model reads both
forms now, and the model bench at typical gave -99.3 dB of THD (signoff sim).
The compensation fault's patch no longer applied to the reworked OTA. It was
written again, and on a patched copy the stability bench at typical read
22.6 deg against 55 (signoff sim, schematic). With the drawn cell extracted,
the response and stopband readings at typical, slow_hot and slow_cold refused
their records or their transients stalled (on the bench's reference mirror at
slow_cold in the response bench, on trim0 at 2.47 us in the start-up bench).
Tying the trim pins through the chip pin model did not move the start-up
stall. These rows stand in the pending list with what the run gave.

40 Clean-clone run with the model mended
========================================

The clean-clone CI run of 27744ef ended SIGNOFF FAIL in 100.8 minutes on 8
cores and 603.2 CPU-minutes. With the denominator cell extracted the edge at
typical reads 0.44 dB above the ideal before trim, and the trim on the model
chose code 5 and left 0.45 dB (0.23 dB at fast_hot, code 4). At slow_hot and
slow_cold the model refused its parameters, because its cell 5 taps missed
the measured ones by 1.30, so THD, the edge and the agreement have no figure
there, and the count-slip fault could not be judged. Two of the three typical
mismatch samples stopped at 31 ns on the input node in the run at the trimmed
code. These rows stand in the pending list.

41 Phase overlap in the drawn cell 5
====================================

In the CI run of 27744ef the tap run of the drawn cell 5 read its taps as
0.04 and 0.28 at slow_hot and 0.15 and 0.18 at slow_cold, against -0.538 and
0.769, so the model refused its parameters there and the slow_hot passband
record was about 1 dB low and no longer fitted a tone beside one pole pair.
The schematic cell read -0.534 and 0.761 at slow_hot (tap_cell5, signoff
sim). Its phase lines, saved in the same tap run on the extracted cell,
showed the cause. The drawn wiring puts 30 to 60 fF on the inner nodes of
each phase driver, against 1 fF in the estimates, and slowed the falling
edge of the gate lines more than the rising one, so h4 fell 4 ns after h1
rose. In the drawn cell's drivers the input inverter (xp0 4 um, xn0 2 um),
the level-shifter pull-downs (4 um) and the pull-up of the middle stage
(6 um x k) are now wider (kin = 4 of phase_driver). The driver bench with
the drawn loads reads
2.9 ns falling against 6.6 ns rising at slow_hot (9.2 and 10.3 ns before,
signoff sim, schematic). The extracted cell 5 now reads -0.543 and 0.771 at
slow_hot and -0.554 and 0.779 at slow_cold, with 3.9 ns between h4 falling
and h1 rising (tap_cell5, signoff sim, extracted). Power-down at fast_hot
reads 1.29 uA (powerdown, signoff sim).

42 Common-mode margin of the drawn cell, continued
==================================================

The idle-phase common-mode loop of Section 35 read 53.1 to 55.6 deg in the
CI run of 27744ef. The extracted folding nodes carry some 285 fF of wiring,
against a 15 fF estimate, which brings the NMOS booster's doublet down to
the loop's crossover (77 MHz at fast_hot). These were the attempts, each the
cell's loop bench at fast_hot (signoff sim, extracted):

.. list-table::
   :header-rows: 1

   * - attempt
     - least margin
   * - OTA of Section 24, fe35dc7
     - 54.7 deg (53.1 deg in the CI run of 27744ef)
   * - 0.4 pF more per output, on the bench only, to size the step
     - 59.4 deg
   * - output compensation 1.36 times larger in cell 5 (kc of the OTA)
     - 59.0 deg

With the last, the den_cell configuration reads 60.65, 59.63, 63.35 and
59.00 deg at typical, slow_hot, slow_cold and fast_hot, DRC clean and LVS
matched (signoff run of den_cell on 602029d). The other cells keep kc = 1.

43 Time-step stalls at power-up
===============================

Three stalls of the CI runs came from bench stimulus that a chip does not
give. The reference mirror's 10 uA source pulled the unpowered diode below
ground (xref.mref at 40 ns, slow_cold), the inputs sat at 0.6 V on
unpowered switch junctions (inp at 31 ns, two typical mismatch samples), and
the start-up bench drove the trim bank's gates through a bare 100 ohm
(trim0 at 2.47 us, slow_cold). The reference current now rises with its
rail up to 0.7 V, the input common mode follows the core rail up, and the
start-up bench drives the trim pins through the chip pin model. The response
bench at slow_cold ran past the stall, and the start-up bench at slow_cold
counted no failure in all three orders (signoff sim, extracted cell, before
the driver change of Section 41).

44 Cost of the tap runs
=======================

The model's tap runs hold the time step at 0.5 ns and take about 600 CPU s
for each corner and sample, once in the model bench and once in the edge
bench. With a 5 ns step they took 364 CPU s at typical, but the model's edge
gain moved from -3.965 to -3.886 dB (model, signoff sim), which is 40 % of
the agreement limit, so the 0.5 ns step stays.

45 Stalls during the supply ramp after the driver change
========================================================

With the drivers of Section 41 and their drawn inner-node loads (60, 35, 60
and 55 fF) in the schematic estimates, the stopband deck stalled at
22.091 ns at typical, with vdd at 0.53 V, and the edge deck did so in the
mismatch samples. The time and the trouble node did not move when the bench
mirror's source rose with its rail, became a transistor-like sink, carried
200 fF on its diode node, or became a behavioural PMOS output with a 1 pF
pad, and the deck with the first driver sizes and the same estimates
stalled at 26 ns. With the new sizes and 1 fF estimates in every driver the
deck still stalled at slow_hot and fast_hot. The wider input stages are
therefore kept to the drawn cell, whose drivers need them (kin = 4), and the
other blocks keep the first driver and its 1 fF estimates, as in the CI run
of 27744ef. The 200 fF version also stalled at 6.4 us on the mirror's diode node in an
edge run with a halved step, so the bench reference is now a behavioural
PMOS output (10 uA within 0.02 % at the pin) with the pin's 1 pF pad. The
start-up bench with its trim pins through the chip pin model stalled at
0.75 us on trim0 at typical while the trim drivers' level shifters resolved
in the vddh ramp. Driven by stiff sources, the start-up bench counted no
failure at typical, slow_hot and fast_hot (signoff sim, extracted cell).

46 Edge figure against the integration options (R12)
====================================================

The edge deck at typical and code 8 was run with each option of the
whole-filter decks tightened in turn (signoff sim, cell 5 extracted).

.. list-table::
   :header-rows: 1

   * - options
     - edge error
   * - as in CI (reltol 1e-3, chgtol 1e-13, 2 ns step, 5 ns limit)
     - 0.460 dB
   * - chgtol 1e-14
     - 0.427 dB
   * - reltol 1e-4
     - 0.424 dB
   * - 1 ns step, 2.5 ns limit
     - 0.401 dB
   * - reltol 1e-4 with the halved step, on 916ce82 (make convergence)
     - 0.225 dB, against 0.437 dB in the CI run of 27744ef

Each option moves the figure by more than the 0.02 dB that R12 allows, and
together they move it by 0.21 dB. The run with both took 3.3 times the CPU
time of the CI run. The edge decks keep their options, because CI is already
three times over its CPU aim, and the edge rows stay pending. The edge
figures of the CI runs therefore read some 0.2 dB above a converged run at
typical.

47 Settling at slow_hot
=======================

With cell 5 mended (Section 41) the edge at slow_hot reads 0.78 dB below the
ideal before trim, and the model agrees within 0.31 dB (edge, slow_hot,
signoff sim). The tap runs of the same bench put it on settling: the summer's
taps read 2.2 % low and cell 1's up to 2.0 %, against 1.5 % and 1.4 % with
the first drivers in the CI run of 27744ef. The faster falling edge ends
each phase some 2.6 ns earlier at slow_hot. A driver with cross-coupled loads
twice as wide and a narrower middle pull-up (1 um, 4 um x k) slowed the
falling edge to 5.1 ns without speeding the rising one (driver bench with
the drawn loads), so it was not used. More OTA current in the summer and
cell 1 would close it, but the core rail reads 4.90 mA against 5 mA at
typical. The passband at slow_hot reads 0.33 dB low with a fit residual of
0.2 to 0.5 % of the tone, which the reader refuses.

48 Clean-clone runs after the mends
===================================

The clean-clone CI run of 3332677 was stopped after 52 minutes, once its
edge, response and two stopband readings had shown that four pending rows
were met: the passband at every corner (0.017 to 0.196 dB), the edge after
trim in the three typical samples (0.160 to 0.205 dB), the model's agreement
at every corner (0.135 to 0.182 dB) and the stopband at typical (0.84 dB).
The edge after trim reads 0.18 to 0.23 dB at typical, slow_cold and fast_hot
and 0.51 dB at slow_hot, about 0.27 dB better at slow_hot than with the wider
drivers in every block, because the shared drivers keep their longer phases.
The stopband reading at slow_hot still refused its record. The pending list
was mended from these figures and the run repeated on 3650c63, with the same
design.

49 Supplies and static pins of the benches
==========================================

At trtol 1, reltol 1e-4 and a 1 ns step the edge deck stopped with
"timestep too small" on the ideal source of trim3 (1.08 us) and, with that
pin behind 1 kohm and 100 fF, on the 3.3 V supply's source (2.33 us). An
ideal source holds its node with no dynamics of its own, so every switching
edge appears as a current step in its branch. Every whole-filter, tap and
CI block bench now takes its pins from benches/chip_pins.inc, as a chip
gets them: each supply through 0.5 ohm of package, bond wire and rail into
200 pF of on-chip decoupling (chip_supply), each static trim bit through the
1 kohm of its driver and ESD resistor into a 1 pF pad (chip_static), and the
reference from the behavioural PMOS output (iref_mirror) in the tap and
block benches as in the whole-filter ones. The supply source keeps its name,
so i(vdd) still reads the rail current. The trim bits rise with the core
rail. The startup bench's trim pins had been stiff sources since Section 45
and take chip_static too.

With the pins, the edge deck at typical and code 8 reads 0.2182 dB at the
deck's own options against 0.2344 dB in the clean-clone CI run of 0d9adf4
(signoff sim through benches/ladder.py, Magic's extracted cell 5), and the
drawn cell's least phase margin at typical reads 60.64 deg against 60.65
(signoff sim of den_cell stability).

50 Option ladder of the whole-filter benches (R20, R12)
=====================================================

Each whole-filter bench was run over a ladder of integration options with
benches/ladder.py (``make ladder``), through signoff sim on the design of
this section: supplies and trim pins through their pin models (Section 49),
cell 5 extracted with its fingers merged (Section 52), the logic
co-simulated with the edges of Section 54, code 8. "loose" is what CI ran
the tone benches at before: trapezoidal with xmu 0.45, trtol 7, reltol
1e-3, chgtol 1e-13 and a 5 ns step limit. tight1 takes a 1 ns limit and
chgtol 1e-14, tight2 a 0.5 ns limit, reltol 1e-4 and chgtol 1e-14, tight3
tight2 with trtol 1. CPU times are each run's own (wait4 of its signoff
sim), taken with 12 to 25 runs sharing the 8 cores. The figures are the
edge error at code 8 and the passband and stopband errors in dB, the wake-up
time in ns, the start-up failure count over three supply orders and the
model's edge gain in dB.

.. list-table::
   :header-rows: 1

   * - bench and corner
     - rung
     - figure
     - CPU s
   * - edge, typical
     - loose
     - 0.2409 dB
     - 641
   * -
     - trtol 1
     - 0.2026
     - 1192
   * -
     - 2.5 ns limit
     - 0.2168
     - 638
   * -
     - 1 ns limit
     - 0.2006
     - 751
   * -
     - 0.5 ns limit
     - 0.1975
     - 911
   * -
     - reltol 1e-4
     - 0.1950
     - 1417
   * -
     - chgtol 1e-14
     - 0.2033
     - 841
   * -
     - tight1
     - 0.2032
     - 947
   * -
     - tight2
     - 0.2056
     - 2411
   * - edge, slow_hot
     - loose
     - 0.7169
     - 605
   * -
     - tight1
     - 0.9492
     - 931
   * -
     - tight2
     - 0.9367
     - 2297
   * - response, typical
     - loose
     - 0.0085
     - 655
   * -
     - tight1
     - 0.0089
     - 934
   * -
     - tight2
     - 0.0103
     - 2301
   * - response, slow_hot
     - loose
     - 0.2061
     - 652
   * -
     - tight1
     - 0.2168
     - 881
   * - response, slow_cold
     - loose
     - stopped at 39 ns
     - 25
   * -
     - tight1
     - 0.0132
     - 912
   * - response, fast_hot
     - loose
     - 0.0249
     - 627
   * -
     - tight1
     - 0.0215
     - 924
   * - stopband, typical
     - loose
     - fit refused
     - 1701
   * -
     - tight1
     - 0.7309
     - 2642
   * -
     - tight2
     - fit refused
     - 5594
   * - wake-up, typical (ns)
     - deck (2 ns step)
     - 1063.6
     - 453
   * -
     - tight1
     - 1063.5
     - 497
   * -
     - tight2
     - 1063.6
     - 1200
   * - start-up failures, typical
     - deck (2 ns step)
     - 0
     - 716
   * -
     - tight1
     - 0
     - 809
   * - model edge gain, typical
     - 0.5 ns (tap runs)
     - -3.9908 dB
     - 473
   * -
     - 1 ns
     - -3.9896
     - 407
   * -
     - 2.5 ns
     - -3.9902
     - 349
   * - model edge gain, slow_hot
     - 0.5 ns
     - -5.0331
     - 466
   * -
     - 2.5 ns
     - -5.0221
     - 316
   * - model edge gain, slow_cold
     - 0.5 ns
     - -4.0184
     - 481
   * -
     - 2.5 ns
     - -4.0370
     - 304
   * - model edge gain, fast_hot
     - 0.5 ns
     - -3.9824
     - 485

Each option tightened alone moved the edge at typical by 0.024 to 0.046 dB
from loose, and every tightened run lay between 0.195 and 0.217 dB. The edge
moved by 0.038 dB at typical and 0.232 dB at slow_hot from loose to tight1, and by 0.0024 and 0.0125 dB from tight1 to tight2, so it is
converged at tight1, and the edge, response and stopband decks now run at
tight1 (1.5 times the CPU time of loose). The response bench at loose
stopped with "timestep too small" 39 ns into the supply ramp at slow_cold;
the same deck stopped at 0.15 us ran through at tight1, with a 2.5 ns limit,
or with trim3 held at 0, and with its stop time at 0.1 us instead of
9.95 us it ran through at loose as well, so the stall hangs on the step
history rather than on one element. At loose the stopband record read at
typical carried a 3.0 mV third-harmonic alias at 400 kHz beside the
277 uV tone and the reader refused its fit; at tight1 the alias is 2.2 mV,
the tone 283 uV, and the reading 0.73 dB, so part of what Section 48 and the
review took for distortion is integration error. At tight2 the reader
refused the record again: fitted the same way, the tone is 283.5 uV against
283.4 uV at tight1 (0.003 dB), but the 400 kHz alias is 2.69 mV against
2.19 mV, so the tone is converged and the harmonic that the reading must
fit beside it is not (one-off fit of the three records with the reader's
own functions). The wake-up time and the
start-up failure count did not move. The model's tap runs moved the edge
gain by 0.0006, 0.011 and 0.019 dB at typical, slow_hot and slow_cold and
the THD by at most 0.02 dB from a 0.5 ns to a 2.5 ns limit, so they now run
at 2.5 ns (349 against 473 CPU s for the model bench at typical).

At the tightest rung (tight3) the edge deck ran its first 3 us without a
stall at slow_hot, slow_cold and fast_hot (1105 to 1241 CPU s each), which
covers the supply ramp, the release and the onset of the tone for the
response and stopband decks as well, since all three share one include.
The wake-up bench ran whole at tight3 at slow_hot, slow_cold and fast_hot
and read 1189.0, 1688.9 and 1250.9 ns (1621 to 1836 CPU s), against 1189.0,
1688.8 and 1250.9 ns at its own options in the clean-clone CI run of
e53f899. The start-up bench ran whole at tight3 at slow_hot, slow_cold and fast_hot
with no failure over its three supply orders (2578 to 2851 CPU s). The block benches of ``make blocks`` were not
run at tight options.

51 Cost of CI at the converged options (R26)
============================================

Three steps cut CPU time without dropping a row, corner or sample, and one
option change added to it:

- The merged fingers of cell 5 (Section 52) cut a whole-filter edge run at
  typical from 953 to 743 CPU s (22 %).
- A mismatch sample runs its block runs and the whole filter once, at the
  code that the model chooses; the code-8 transistor run, which no row of a
  sample reads, is left out (three whole-filter runs fewer per CI run).
- The model's tap runs take a 2.5 ns step limit from the ladder (Section
  50): the model bench at typical took 349 against 473 CPU s, and the same
  runs repeat in the edge bench and the count-slip fault.
- The tone benches now run at the ladder's tight1 options, 1.45 to 1.55
  times the CPU time of the loose ones (Section 50).

The clean-clone CI run of e53f899 (empty HOME, 8 cores, with seven niced
ladder runs of Section 50 beside it) took 87.0 minutes and 545.5
CPU-minutes, against 86.3 and 496.6 for 0d9adf4 at the loose options. Its
simulations took 535.9 CPU-minutes: edge 187.9 (60 runs), stopband 154.7,
response 57.0, start-up 36.3, wake-up 23.9, model 16.0, the count-slip
fault 15.7, stability 15.7, noise 15.0, the compensation fault 11.6 and
power-down 2.2 (run_cpu_s of every ngspice log, summed by a one-off script
that took the figure wherever it stood in a line, because in that run the
line could land inside ngspice's own output, Section 56). Four edge runs
at the corners took 818 to 920 CPU s each at tight1, and a stopband run
2333 CPU s at typical. CI stays 2.7 times over 200 CPU-minutes and 1.45
times over 60 minutes, and on a 2-core machine it would take some 4.5
hours; the ci_cost row stays pending. Levers not tried: the bias and
reference lines that each of the six OTAs regenerates (38 of its 114
devices), shorter tone records (the stopband settles 60 samples after a
2 us onset), and a 1 ns limit at chgtol 1e-13, which read within 0.003 dB
of the 0.5 ns run at typical for 751 CPU s against 947, but has no stall
check at the other corners.

52 Merged fingers of the extracted cell 5
=========================================

Magic extracts each finger of a multi-finger device as its own instance, so
the whole filter carried 1672 MOS instances against 1252 with the drawn
cell written as its schematic is. python/chfilter/fingers.py merges fingers
that share model, length, gate, bulk and the drain and source pair (in
either orientation) into one device with ng, summing widths, areas and
perimeters per terminal, and keeps every other line, every parasitic
capacitor among them. `make extract` writes build/layout/den_cell_merged.spice
from Magic's netlist, and both configurations sign off on it, with the
schematic match and the capacitance that signoff requires (SIGNOFF PASS of
den_cell, DRC clean, LVS matched, 275 MOS instances against 695).

The merged netlist is not electrically the same as Magic's. The kit's
thin-oxide models scale the outer fringe capacitance by 1/ng, so a merged
device keeps the fringe that the kit gives a drawn multi-finger device,
where Magic's single fingers each took a whole one. The 48-finger input
pair's gate capacitance falls by 8.4 % and a 7-finger cascode's by 17 %,
with the same current and gm (one-off operating-point deck at typical). The
drawn OTA's common-mode margin rises by about 4 deg: 64.68, 62.95, 66.81
and 62.26 deg at typical, slow_hot, slow_cold and fast_hot against 60.65,
59.63, 63.35 and 59.00 with Magic's netlist. The merged netlist is
simulated as the schematic is, and it is kept. The edge deck at typical
moved by 0.0056 dB (0.2288 against 0.2344 dB before trim, code 5 chosen by
both), and its whole-filter run took 743 CPU s against 953 (22 % less, the
two edge benches run side by side on a loaded machine, signoff sim). A
merged device takes one mismatch draw for its whole area, so sampled
figures cannot be compared draw for draw with earlier runs.

`signoff extract` writes the project's netlist once `extracted` names it,
so the first merge read its own output. The extract step clears that entry
(-D den_cell_extracted=) to read Magic's netlist.

53 Failed block runs refused by the model
=========================================

Three kinds of failed block run reached the model's parameters. The gain
bench's railed points (held 0) were dropped wherever they lay, ngspice's
transient fallback of the operating point (printed as "Note: Transient op
started") did not fail a run, and the tap fit's residual was computed and
discarded. The model now refuses a held-0 point within the swing that it
uses (0.5 V differential, twice the 0.25 V per side that the sizing keeps
every node within, with the first point past each end), the runner fails
on a fallback (the drawn cell's loop deck, which checks every latch
itself, allows it), and a tap fit fails when its rms residual passes 0.2 %
of the pulse. At typical the residuals were 0.00007 % to 0.0011 % of the
pulse for the numerator cells and the summer and 0.029 % for cell 5, and a
stalled copy of cell 5's record gave 15.8 % (model bench, signoff sim,
thd_dbc = -99.3 dBc, edge gain -3.966 dB). The gain sweep now ends at
+/-0.7 V differential, because its railed points beyond the used swing
could fall back at other corners and would then fail the bench.

54 Co-simulated logic calibrated on the loads as built
======================================================

Since the drawn cell's drivers took kin = 4 (Section 48), their inputs load
the phase lines about three times as much as the logic-alone bench assumed:
it hung one phase_driver of kin = 1 on each line, and the edges, delays and
currents of cells/phase_gen_cosim.spice and rtl/cosim_corners.txt came from
it. benches/logic_alone.sp and benches/logic_cosim.sp now take one include,
benches/phase_loads.inc, with every load that channel_filter and the cells
below it hang on the phase lines, cmrst and bias_en: the drivers at their k
and kin, the enable gates of bias_gen and the six OTAs, and the drawn
cell's wiring on each line as Magic extracts it. tests/python/test_line_loads.py
holds the include to the netlists (a changed load, a source on a line, a
garbled capacitor and a missing include each fail), and `make logic-alone`
checks the wiring against a new extraction before it runs. Clock and enable
come through the chip pin model.

benches/line_load.sp measured 50 to 53 fF of charge per edge on the phase
lines and cmrst, 19 to 21 fF of it the drawn wiring, and 224 fF on bias_en,
against the 15 and 40 fF that the SDF had taken. At typical the phase lines'
rising ramp went from 0.48 to 1.31 ns, their falling ramp from 0.15 to
0.33 ns and the logic's running current from 5.19 to 6.26 uA; the SDF
delay scales fell from 0.907 to 0.752, because the SDF delays now hold the
loaded edges that the bridge ramps add again (make logic-alone at every
corner, logic on transistors at a 0.5 ns step, values typed into the two
files from those runs). The gear method stalled at slow_cold with the pin
loads, so both logic benches use the damped trapezoidal rule. The
whole-filter figures from this point on are taken with the new edges.

55 Mismatch sample refused by the gain sweep
============================================

In the clean-clone CI run started on 5d47680 (stopped after 43 minutes,
once this showed), the edge bench of the second typical mismatch sample
failed: the model refused its gain sweep, every point marked railed with
95 dB of gain read at each. The sweep's servo holds the output at the
target plus the OTA's input offset, 1.2 mV in that sample, and a point
counted as held only within 1 mV of the target, so the offset alone failed
them all; before Section 53 the model had dropped such points without a
word. benches/ota_gain.sp now takes the servo's error at the zero target
before the sweep and holds each point to within 1 mV of the target plus
that error. Rerun on the sample's own deck, every point from -0.7 to
+0.7 V was held, with the same gains (ngspice on the deck that signoff
wrote for the sample).

56 CPU line inside a printed figure
===================================

In the clean-clone CI run of e53f899 the drawn cell's stability bench gave
no figure at three corners: "no op_phase3_cm_v printed". benches/run_cpu.py,
called by a shell line at the end of each deck, printed its CPU line on the
standard output that ngspice shares with it, and ngspice's own output, held
in its buffer, was flushed around it, so the CPU line landed inside
"op_phase3_cm_v = ..." and split it. The same could split the gain sweep's
lines that the model reads. run_cpu.py now appends its line to run_cpu.txt
in the run folder, and python/chfilter/cost.py reads those files and fails
where a group's ngspice logs and CPU lines differ in number;
tests/python/test_cost.py runs ngspice on a deck that prints a figure just
before the CPU line and checks that the figure stays whole. A run log is
one that starts a line with "Circuit: ", as ngspice's do: netgen's logs in a
fault's run folder hold the word inside lines, and the first reading of the
cost tool took them for simulations without a CPU figure, which would have
failed `make cost` in CI after every fault run.

57 Count-slip fault missed with the gain sweep cut short
=========================================================

The same run did not catch the planted C13 count slip: with the fault, the
model's worst THD was -61.9 dBc at slow_hot and -77.2 to -87.9 dBc at the
other corners, against -50. The fault drives cell 1's phase-2 output 2.5
times wider, past the swing that the gain sweep covered since Section 53
(+/-0.7 V differential), and the model holds the last point's gain beyond
the sweep, so it saw no collapse. The sweep now reaches +/-0.8 V, where the
gain has collapsed to about 32 dB at typical. The cell and the fault are
unchanged. With the longer sweep the model with the fault read -33.7 dBc at
typical (the fault's run inside signoff run --only faults, stopped before
its clean baseline of every bench had run), and without it -99.3, -77.0,
-100.6 and -85.6 dBc at typical, slow_hot, slow_cold and fast_hot, as in the
CI run (signoff sim of the model bench at each corner).

58 Gain sweep on the supply pin models
======================================

With the 0.5 ohm supply pins of Section 49 in benches/ota_gain.sp, the
model bench at typical refused its gain sweep: some targets, each solved
from the previous one, converged to non-physical operating points (219 A
from the supply, vcmo at -2.7 V), which the refusals of Section 53 caught;
slow_hot and fast_hot failed the same way (model bench through
benches/ladder.py, signoff sim). The same deck with ideal supplies held
every point from -0.35 to +0.35 V per side (ngspice on the deck that signoff
wrote). The pin models only shape time steps, so this operating-point bench
keeps ideal supplies and an ideal 10 uA reference.

59 kT/C of the storage capacitors
=================================

The kT/C part of the noise estimate took every capacitor's sample as
independent white noise, weighted by the gain from its node to the output.
That holds for C10, C20, C21, C22 and the summer, whose charge is cleared
before it is used again. It does not hold for the storage capacitors C11,
C12 and C13. The charge that a storage capacitor keeps when its dump ends
stays on it through its next transfer, so the same sample reaches the output
twice with opposite signs. The noise of C13 is therefore shaped by
1 - z^-1, with a zero at DC, and that of C11 and C12 by the same difference
summed with their own taps through C20 and C21. The estimate read
200.1 uVrms at 85 C.

python/chfilter/charges.py now reads the phase schedule of each block from
the switch gates of its netlist and steps the charges of one half circuit
through the four phases of a sample. Every capacitor takes an independent
charge of variance kTC at each opening of its switches, except where it is
the feedback capacitor, and a charge left on a virtual ground moves to the
feedback capacitor by conservation. The noise transfer of each event follows
from the resulting sample map and is weighted with the response from the
block output to the filter output. The signal transfers of the same steps
reproduce the cell equations of every netlist. tests/python/test_noise.py
checks the steps against hand results on small stages and on the storage
capacitors of cells 1, 3 and 5, and checks that a garbled schedule or
capacitance fails.

The table below gives the in-band kT/C noise of each block at 85 C and trim
code 8. The figures are computed from the capacitors of the netlists, not
simulated.

.. list-table::
   :header-rows: 1

   * - block
     - white samples
     - charge steps
   * - cell 1
     - 48.6 uVrms
     - 42.4 uVrms
   * - cell 2
     - 98.1 uVrms
     - 86.8 uVrms
   * - cell 3
     - 67.2 uVrms
     - 57.0 uVrms
   * - cell 4
     - 81.4 uVrms
     - 71.1 uVrms
   * - cell 5
     - 82.4 uVrms
     - 82.3 uVrms
   * - summer
     - 100.5 uVrms
     - 100.5 uVrms
   * - total
     - 200.1 uVrms
     - 185.8 uVrms

The OTA part of the estimate is unchanged. The sizing script still allocates
the unit capacitors with the white weights.

60 Pole capacitors off the array centre
=======================================

C21 of the drawn cell had 6 units and a 0.72-unit plate per side, and C22
had 13 units per side. The layout script dealt each side's plates out in
mirrored pairs and put the odd plate of the p side and of the n side of one
capacitor on one mirrored pair, so neither side had its centroid on the
array centre, and the fraction plate of C21 faced a full unit. The rows of
the array also stood at unequal pitches, from 33.44 to 49.44 um, because the
channel below each row holds a track for every net of that row, and this
moved even whole mirrored pairs off the centre in y. Computed from the old
script's placement, the capacitance-weighted centroid of each side lay 5.9
to 6.6 um from the centre for C10, C12 and C13 and 12.9 to 38.8 um for C21
and C22.

In a drawn cell the netlist generator now splits the remainder and any odd
unit of a capacitor into two equal half plates per side. C21 keeps its 6
units and takes two 14.644 um plates of 0.36 unit, and C22 takes 12 units
and two 17.267 um plates of half a unit. Each half plate's side solves the
cap_cmim model's area term (1.5 fF/um2) and edge term (40 aF/um) for half
the capacitance that the pair replaces, so every total stays as it was.
The layout script gives each mirrored pair two plates of one side and one
size, refuses an odd count of any size, centres a small plate in its slot
and pads every channel of the array to the tallest, which sets all rows at
47.84 um. The array gained a row, and the cell grew from 445.9 x 1249.1 um
to 445.9 x 1327.3 um. tests/python/test_cap_array.py takes the plates from
the script's own placement and requires every side's centroid within
10 nm of the centre and the rows at one pitch, and finds a plate moved
onto a dummy's slot.

The table below gives the totals per side and the ratio errors against the
unit counts, computed with the model's area and edge terms from the plate
sizes of the schematic (1 nm steps) and of the drawn layout, which snaps
them to 5 nm.

.. list-table::
   :header-rows: 1

   * - figure
     - schematic before
     - schematic after
     - drawn before
     - drawn after
   * - C21 per side
     - 6048.15 fF
     - 6048.19 fF
     - 6047.20 fF
     - 6047.40 fF
   * - C22 per side
     - 11700.36 fF
     - 11700.31 fF
     - 11698.45 fF
     - 11698.34 fF
   * - C21/C12 error
     - -6.9 ppm
     - +1.0 ppm
     - +0.3 ppm
     - +33 ppm
   * - C10/C22 and C13/C22 error
     - 0
     - +4.7 ppm
     - 0
     - +9.9 ppm

The half plates carry more edge for their area than a unit, so the ratios
now depend slightly on the etch. With every plate side 0.1 um short, C21/C12
moves by -0.059 % (-0.016 % before) and C10/C22 by +0.026 % (none before),
well inside the trim's range.

The runs were made on the new layout. `make layout rules extract` passed
the project's rules with no violation and LVS matched uniquely (327
devices, 161 nets), `signoff run signoff/den_cell.toml --only drc` passed,
and the planted swapped-plate fault, rebased on the new script, still
fails LVS. The stability bench of the extracted cell with its fingers
merged (signoff sim at typical) gave the margins below, before and after
the change.

.. list-table::
   :header-rows: 1

   * - loop
     - before
     - after
   * - phase 1, differential
     - 80.75 deg
     - 80.75 deg
   * - phase 2, differential
     - 85.1 deg
     - 85.3 deg
   * - phase 4, differential
     - 86.4 deg
     - 86.4 deg
   * - phase 3, common mode (least)
     - 64.67 deg
     - 64.67 deg


61 Stopband read at full scale, beside every alias (R27, R26)
=============================================================

The stopband bench drove 0.6 V peak differential, more than the passband's
full-scale input (0.3 V peak out at 200 kHz takes 0.44 V peak in), and its
reader fitted only the aliases of the second and third harmonics (1.6 and
0.4 MHz). The fourth to seventh harmonics of 1.2 MHz land at 0.8 and
2.0 MHz, the latter at half the sample rate, where a tone has no sine part
at the sample instants. The bench now drives 0.44 V with a 1 us onset, and
the reader fits every alias up to the seventh harmonic (python/chfilter/
tone.py, aliases, with a single column at half the sample rate).
tests/python/test_tone.py reads a 0.2 mV tone beside a harmonic of each
order at twenty times its size, refuses it when that harmonic's alias is
left out of the fit, and sees a factor of two and a sign beside all of
them.

Because the pole-pair transient is fitted, the record only has to cover the
onset, the numerator memory and the read window. On 25.95 us records at
0.44 V (1 ns limit, chgtol 1e-13, signoff sim through benches/ladder.py,
schematic with cell 5 extracted) the typical reading was 0.24 dB after 16
samples of settling, 0.31 dB after 24 and 0.25 dB after 40, with a fit
residual of 0.20 to 0.16 of the tone. At slow_hot the residual fell from
0.44 of the tone after 16 samples to 0.27 after 24 and 0.22 after 40, and
at slow_cold it stayed at 0.50 to 0.68, so the reading settles 24 samples
and reads 40, and the record is 16.95 us instead of 25.95 us. At both slow
corners the alias of the third harmonic at 400 kHz is 2.6 mV beside a
0.2 mV tone, against 0.14 mV at typical, and the fit is still refused
there.

At the CI options (tight1) and typical the reading is 0.172 dB, with a
residual of 0.09 of the tone, against 0.295 dB at tight2 (0.5 ns limit,
reltol 1e-4), on 18.95 us records read with the same window (1553 and 3661
CPU s, benches/ladder.py, schematic with cell 5 extracted before the change
of Section 60). The two differ by 0.12 dB, more than the 0.02 dB of a
converged figure but within the reading's own spread: the same tight1
record reads 0.094 to 0.263 dB as the settling runs from 16 to 30 samples,
because the 0.22 mV tone sits beside some 20 to 36 uV of residual. The
stopband figure therefore stays listed in the convergence row.

The third harmonic grows much faster than the cube of the input. Its
alias at 400 kHz read 0.25 mV at 0.44 V in the tight1 record above. At
typical and tight1 options, on 16.95 us records with the drawn cell as
extracted after Section 60 (signoff sim, one deck per input), it read
2.15 mV at 0.6 V, 20.4 mV at 0.8 V and 48 mV at 1.0 V peak differential,
and the stopband error 0.63 dB at 0.6 V and 2.65 dB at 0.8 V. At 1.0 V the
fit was refused with a residual of 0.36 of the tone, where it would read
4.9 dB. These runs were made before cell 1's source change of Section 65
and were not repeated after it.

62 A 1 ns limit at chgtol 1e-13 (cost, R26)
===========================================

At typical the edge read 0.2006 dB with a 1 ns step limit and chgtol 1e-13
(751 CPU s), against 0.2032 dB at tight1 (947 CPU s) and 0.2056 dB at
tight2, so the tone benches were tried at chgtol 1e-13 to save about a
quarter of their CPU time. At slow_hot the same options read 0.9091 dB
(673 CPU s) against 0.9492 at tight1 (931 CPU s) and 0.9367 at tight2, which
is 0.040 dB from tight1 and 0.028 dB from tight2, beyond the 0.02 dB that a
converged figure may move. The response bench at typical read 0.0068 dB
(683 CPU s) against 0.0089 at tight1, and the response deck ran its first
3 us at slow_cold, slow_hot and fast_hot without a stall. The tone benches
stay at tight1, because the convergence of the main figure at slow_hot
decides the options and the cost does not. The runs are in
build/ladder/results.csv (benches/ladder.py, signoff sim, schematic with
cell 5 extracted and its fingers merged, before the pole capacitors of
Section 60 were made common-centroid).

63 Reference current proportional to temperature (R21, attempt)
===============================================================

At slow_hot the core draws 4.19 mA against 4.89 mA at typical. The OTA gain
bench (ota_gain, k = 1, schematic, signoff sim) puts the loss in the OTA
itself: its supply current falls from 0.562 to 0.481 mA and its
transconductance from 3.37 to 2.60 mS, with gm/Id from 20.4 to 18.4 per
volt. Which mirror loses the current was not traced. A reference
current of 10 uA at 27 C proportional to absolute temperature (11.93 uA at
85 C, 7.77 uA at -40 C) leaves the typical corner as it is and was tried on
the tap benches at slow_hot (signoff sim of benches/taps.toml, schematic,
the reference pin model with the new law). The largest tap errors fell as
below, and the whole-filter errors that python/chfilter/taps.py predicts
from the taps went from -0.231 to -0.161 dB at fs/20 and from -0.988 to
-0.656 dB at the edge.

.. list-table::
   :header-rows: 1

   * - block
     - 10 uA
     - proportional
   * - cell 1
     - 1.40 %
     - 0.93 %
   * - cell 3
     - 0.66 %
     - 0.44 %
   * - cell 4
     - 0.67 %
     - 0.46 %
   * - cell 2
     - 0.83 %
     - 0.63 %
   * - cell 5
     - 1.04 %
     - 0.53 %
   * - summer
     - 1.44 %
     - 1.10 %

The summer alone carries -0.52 dB of the edge error at 10 uA and -0.41 dB
with the proportional reference, so the reference law cannot bring the edge
under 0.3 dB by itself. The OTA gain bench at 11.93 uA also failed its
operating point at slow_hot and railed every target at fast_hot, while
10.5, 11.0 and 11.5 uA converged with every target held, so its operating
points would have to be made robust before the law could change. The law
was not adopted. The next attempt goes to the summer's settling.

64 OTA current moved to the summer (R21, attempt)
=================================================

The summer carries half of the edge error at slow_hot (Section 63), so OTA
width and current were moved to it from the two cells that settle best: the
summer's OTA from k = 1.05 to 1.55, cell 3's from 1.2 to 1.0 and cell 4's
from 1.6 to 1.35, which keeps the sum of k and so the core current. On the
tap benches at slow_hot (signoff sim of benches/taps.toml, schematic, 10 uA
reference) the summer's largest tap error fell from 1.44 to 0.67 %, but
cell 3's rose from 0.66 to 1.27 % and cell 4's from 0.67 to 1.17 %. The
errors that python/chfilter/taps.py predicts from the taps moved from
-0.988 to -0.814 dB at the edge and from -0.231 to -0.272 dB at fs/20. Every
cell is short of settling at slow_hot, so moving current between them
trades one error for another, and the change was not adopted. The summer's
error at typical is 0.115 % on the same bench.

65 Slewing of cell 1 on a full-scale stopband tone (R27)
========================================================

The review found a large tone at 400 kHz in the held output of the stopband
bench at slow_hot, the third harmonic of the 1.2 MHz input aliased into the
passband (15.6 mV beside a 189 uV stopband tone with the earlier 0.6 V
input, 2.4 mV beside 275 uV at typical). A one-block bench was written to
find the stage that makes it. benches/tone_cell1.sp drives cell 1 alone with
the stopband tone at the passband's full-scale input (0.44 V peak
differential) through the same 1 kohm per side, with the shared phase
drivers and cell 3's C10 as its load, as the tap bench has them.
python/chfilter/celltone.py reads the tone and its third harmonic over ten
samples (three periods of the tone) at three places: the charge sampled on
C10, read across it in phase 2 while both its plates float; the amplifier
output at the end of phase 4, where the sample is first moved into C11; and
the charge that the next stage takes, read across its C10 in phase 2. The
held output at the end of phase 1 is printed as well, but it is not the
value that the next stage keeps while the output still slews, because that
stage's switches open a few nanoseconds later.

61.1 Cause
----------

The input sampling is not the source. The charge on C10 carried 21 to
154 uV of third harmonic over the four corners (-69 dBc at worst, at
typical). At typical it read 117 uV with a 1 ohm source in place of the
1 kohm one and 148 uV with input switches three times as wide, so neither
the source resistance nor the switch resistance makes it. The harmonic is
made in the amplifier. At slow_hot the first transfer carried 7.6 mV and
the next stage took 4.8 mV (-36.6 dBc).

At 1.2 MHz and 4 MS/s successive samples differ by 1.62 times the
amplitude, and the cell's OTA moves a different sample in each phase, so
its output steps by up to 0.7 V differential from one phase to the next.
While it slews, the input pair steers the tail current to one side, the
NMOS cascode of that side cuts off (its folding node rises from 0.2 V to
0.75 V and its booster output falls to about 20 mV), and only the PMOS
source, 38 uA in cell 1, pulls that output up. The CMFB capacitors hold the
common mode, so the falling side follows at the same rate. At slow_hot the
output slewed at about 7 V/us per side, took 40 to 50 ns of the 62.5 ns
phase, and in phase 1 was still slewing when the phase ended. The time left
to settle then depends on the size of the step, and the error is odd in
the signal. The recovery of the collapsed booster adds to that time. A
200 kHz tone of the same amplitude, whose steps are about a third as large,
showed the fault as well at slow_hot (19.1 mV of third harmonic at 600 kHz
in the charge taken, -26.7 dBc), so a full-scale passband input is hit too.

61.2 Fix
--------

The OTA takes a multiplier ks on its output sources. The folding sinks and
the CMFB replica are widened with the current that they then carry, so
every density and the replica ratio stay as they were. Cell 1 runs with
ks = 2 (OTA_SOURCE in python/chfilter/netlist.py), which doubles the
current that pulls an output up while the OTA slews. Every other block
keeps ks = 1, so the drawn pole cell is unchanged and its LVS still
matches. The loop and noise benches pass ks to each block's OTA.

Two other changes were tried on the one-block bench at slow_hot and not
kept. Sources at ks = 3 brought the charge taken from 174 to 136 uV for
another 67 uA, which the active-current budget does not hold. A tail cut to
0.7 of its width with sources at 2.6, which adds about half the current of
ks = 2, left 378 uV at the first transfer against 109 uV, because the
pair's lower gm slows the settling that follows the slew. With ks = 2 and
cell 1's output compensation cut to 0.7 and 0.5 (kc), the charge taken
carried 126 and 114 uV against 174 uV. Its loop margins were not checked
at those values, so it was not kept.

61.3 Results
------------

The table below gives the third harmonic (aliased to 400 kHz) and the
stopband tone at each corner before and after the change, from the
tone_cell1 bench on the schematic (signoff sim, benches/tones.toml). The
supply current is the mean current of the bench's core rail over the read
window, which includes the bias generator and the phase drivers.

.. list-table::
   :header-rows: 1

   * - corner
     - C10 charge, before / after
     - first transfer, before / after
     - charge taken, before / after
     - tone taken, before / after
     - core current, before / after
   * - typical
     - 154.0 / 35.2 uV
     - 595.2 / 6.8 uV
     - 288.4 / 12.5 uV
     - 348.2 / 347.7 mV
     - 0.641 / 0.720 mA
   * - slow_hot
     - 59.3 / 49.0 uV
     - 7583 / 108.6 uV
     - 4779 / 174.1 uV
     - 321.9 / 343.0 mV
     - 0.558 / 0.627 mA
   * - slow_cold
     - 21.2 / 12.5 uV
     - 16726 / 29.7 uV
     - 6155 / 35.5 uV
     - 318.7 / 347.3 mV
     - 0.506 / 0.568 mA
   * - fast_hot
     - 27.3 / 29.1 uV
     - 87.4 / 6.3 uV
     - 109.7 / 13.9 uV
     - 347.7 / 347.7 mV
     - 0.755 / 0.849 mA

The ideal tone taken is 349 mV. With the 200 kHz tone at slow_hot the
charge taken carries 432 uV of third harmonic (-60.1 dBc) after the change,
against 19.1 mV before, and 192 uV with the sources at ks = 3.

The taps of cell 1 hold. The table below gives the tap_cell1 bench on the
schematic (signoff sim, benches/taps.toml, read by benches/read_taps.py)
before and after the change.

.. list-table::
   :header-rows: 1

   * - corner
     - tap 0 error, before / after
     - tap 1 error, before / after
     - tap 2 error, before / after
   * - typical
     - -0.250 / -0.254 %
     - -0.133 / -0.158 %
     - -0.075 / -0.095 %
   * - slow_hot
     - -1.401 / -1.370 %
     - -1.085 / -1.195 %
     - -0.556 / -0.682 %
   * - slow_cold
     - -0.397 / -0.302 %
     - -0.112 / -0.195 %
     - -0.127 / -0.133 %
   * - fast_hot
     - -0.229 / -0.219 %
     - -0.122 / -0.123 %
     - -0.073 / -0.074 %

The whole filter was run once before and once after the change, on the
stopband bench at slow_hot (signoff sim, schematic with the extracted pole
cell, 0.44 V input). The reader now prints the fitted tone and the fitted
alias of the third harmonic beside the error. The table below gives both
runs.

.. list-table::
   :header-rows: 1

   * - figure
     - before
     - after
   * - stopband tone
     - 195.4 uV
     - 204.6 uV
   * - third harmonic at 400 kHz
     - 2654 uV
     - 132.9 uV
   * - stopband error
     - 1.271 dB
     - 0.874 dB
   * - attenuation
     - 67.05 dB
     - 66.65 dB

The harmonic fell by 26 dB but is still 0.65 of the stopband tone at
slow_hot, not well below it. What is left comes from cell 1, whose next
stage still takes 174 uV there, and it shrinks only slowly with more source
current (136 uV at ks = 3). That points to the linear settling of the
heavily loaded phase-1 transfer (Section 13.2) and the OTA's lower gain at
that corner rather than to slewing, but the two were not separated. The
other corners were not run on the whole filter.

Cell 1's loops stay stable. The stability bench run on cell 1 alone
(schematic loops, signoff sim) gives the least phase margin below.

.. list-table::
   :header-rows: 1

   * - corner
     - differential, before / after
     - common mode, before / after
   * - typical
     - 65.31 / 65.97 deg
     - 81.54 / 81.65 deg
   * - slow_hot
     - 65.44 / 66.24 deg
     - 80.35 / 80.50 deg
   * - slow_cold
     - 65.35 / 66.09 deg
     - 81.00 / 81.15 deg
   * - fast_hot
     - 64.83 / 65.49 deg
     - 80.29 / 80.49 deg

The change adds 79 uA to the core rail at typical (94 uA at fast_hot).
Added to the 4.89 mA of the last response run, the active current is about
4.97 mA against the 5 mA limit. The sources and sinks of cell 1 carry more
current and add to its noise. In the noise bench at slow_hot (signoff sim,
OTA schematic, an estimate) the white input noise of cell 1's OTA rises
from 7.80 to 8.63 nV/rtHz, the OTA part from 321.4 to 323.4 uVrms and the
in-band output noise from 371.2 to 373.0 uVrms.

In the clean-clone CI run of 3075162, with cell 1 at twice the source
current, the stopband read 0.21, 0.74 and 0.26 dB at typical, slow_hot and
fast_hot, with the third harmonic's alias at 32, 130 and 62 uV. At
slow_cold the fit was refused with a residual of 0.28 of the tone beside a
third harmonic of 74 uV, so what is left there is not a harmonic. The same
run read the edge error before trim at 0.283 dB at typical and 0.291 dB at
fast_hot, against 0.203 and 0.200 dB in the run of e53f899, and the model
followed it (0.019 dB apart at typical against 0.131). Cell 1's wider
sources lower its gain, which the tap runs carry into the model. The edge
rows stay met at those corners with less margin.

66 Gain sweep operating point in a mismatch sample
==================================================

In the clean-clone CI run of 3075162 the OTA gain sweep of the second
typical mismatch sample failed its operating point at +0.3 V per side. The
plain Newton start, then gmin stepping, source stepping and the transient
operating point all failed, so the edge bench of that sample gave no
figure and the configuration ended SIGNOFF FAIL. The sweep now starts every
operating point with gmin stepping (noopiter). On the decks that the run
wrote, the failing sample then held every point from -0.4 to +0.4 V per
side, and every other point at the four corners and the other two samples
read the same gain to the last printed digit (ngspice run by hand on each
deck).
The clean-clone CI run of 85b21f6 then read 0.2601 dB for that sample and
ended SIGNOFF OPEN, in 56.7 minutes and 378.2 CPU-minutes on 8 cores. Its
stopband runs took 76.6 CPU-minutes against 154.7 in the run of e53f899.

67 Trim bank steps in the drawn cell
====================================

The schematic bank steps exactly 1, 2, 4 and 8 units of 0.08/15 of C21
(33.6 fF), but the drawn bank did not. The trim_bank bench of den_cell
takes every element of the extracted netlist on the bank's bottom-plate
nets, drives c21bp and c21bn differentially at 1 MHz with every other net
held, and reads the differential C21 at each code. On the layout of
ea4a50f (signoff sim, typical, extracted, fingers merged) codes 1, 2, 4
and 8 added 46.4, 102.7, 174.7 and 297.5 fF (1.38, 3.06, 5.20 and 8.85
units), code 12 read 1.3 fF less than code 11, and the largest departure
of one step from the mean step was 1.035 mean steps against 0.5.

The bank's units shared two capacitor rows with the OTA's capacitors, and
the bottom-plate nets of all bits ran side by side in the channels and in
the trunk field at the 0.5 um and 1.2 um track spaces. Extraction gave
11.1 to 34.2 fF between the bottom-plate nets of adjacent bits, and
15.5 fF from the n side's bit 0 to c21tn and 16.0 fF to an OTA common-mode
node beside it. An off bit's bottom plate floats, so such a coupling puts
its units in series with any bit that is on, and the top-plate couplings
went with the length of each bit's wire rather than its units.

The layout script now draws the bank one row a side, next to the array,
with the units in bit order. In every channel each bottom-plate net takes
one of the tracks farthest from its row between two vss shield tracks, so
no strap of another net crosses it, and in the trunk field each
bottom-plate trunk runs between two vss shield trunks. Each shield track
is cut down to every shield trunk and to the vss trunk. In the signoff run
of den_cell on the mended layout (extracted, fingers merged) the largest
departure is 0.038, 0.036, 0.036 and 0.039 mean steps at typical,
slow_hot, slow_cold and fast_hot, and no step is below 0.98 mean steps.
Codes 1, 2, 4 and 8 add 34.17, 68.66, 136.85 and 273.80 fF at typical.
The mean step is 34.08 fF, 1.4 % above the unit, because each unit's
bottom-plate strap crosses its side's c21t track, which adds about
0.69 fF per unit to every bit alike. Bottom-plate nets of different bits
now couple by 0.07 to 0.67 fF.

The first mended layout (a6192c3) put the bank's rows between the OTA's
capacitors and the transistor rows and moved the OTA's two clock delay
capacitors into the row of its common-mode feedback capacitors. The clock
delay net then ran beside a common-mode sampling node for 200 um
(15.4 fF), and every common-mode net's trunk grew by the two bank rows. In
the clean-clone CI run of 70d5c2c the bank read as above, but the model
agreement failed at slow_cold, 0.282 dB against 0.2 (0.127 in the run of
85b21f6), and stood at 0.200 dB at slow_hot (0.095). The transistor edge
barely moved (0.0612 dB at slow_cold, 0.9305 to 0.9044 dB at slow_hot
before trim). The model follows the tap run of the pole cell, whose
second tap at slow_hot rose by 0.5 %. Tap runs of that cell on the short
deck of the edge bench at slow_hot (ngspice runs of copies of the deck,
outside signoff), on the old netlist with one group of its parasitic
capacitors taken from the new one, found the cause. The bank's own
capacitors moved the first tap by -0.35 % and the second by 0.02 %, which
is the bank's mended code 8, while the capacitors of the two clock delay
nets moved the second tap by +0.40 %. The clock delay capacitors now take
a row of their own, starting where the OTA's row ends, and the bank's rows
sit below the OTA's capacitors, so every common-mode net keeps its
capacitance within 1 fF of the old layout, except the p side's first
sampling node, which lost the 16 fF that it had to the bank. On the same
deck the second tap then reads -0.004 % against -0.033 % on the old
layout, and the edge that the taps predict at slow_hot is -0.896 dB
against -0.899 dB. The tap fit of the extracted cell still leaves about
0.2 mV rms at slow_hot, against 0.0006 mV for the schematic cell, because
its response differs between pulses of either sign by about 0.5 % in the
second tap (the tap bench of benches/taps.toml at slow_hot, signoff sim).

The cell grew from 445.9 x 1327.3 um to 460.3 x 1363.4 um. In the signoff
run of den_cell on the mended layout the least phase margin of its OTA is
64.53, 62.83, 66.70 and 62.12 deg at the four corners, against 64.67,
62.94, 66.80 and 62.26 deg in the clean-clone CI run of 85b21f6.

The clean-clone CI run of c04e8e6 (schematic blocks, pole cell extracted)
read the model agreement at 0.020, 0.104, 0.140 and 0.012 dB at typical,
slow_hot, slow_cold and fast_hot, and the edge after trim at 0.273, 0.933,
0.041 and 0.277 dB, against 0.019, 0.095, 0.127 and 0.009 dB and 0.273,
0.934, 0.045 and 0.277 dB in the run of 85b21f6. The stopband at slow_cold
then gave a figure, 0.27 dB with a third harmonic alias of 60 uV, where the
run of 85b21f6 refused the fit. The start-up at slow_cold stopped in that
run (Section 68).

68 Start-up stall at slow_cold
==============================

In the clean-clone CI run of c04e8e6 the start-up bench at slow_cold,
core rail first, stopped with 'timestep too small' at 1.09 us, so the
configuration ended SIGNOFF FAIL. The run of 85b21f6 had passed the same
bench, and the only change between them was the pole cell's layout
(Section 67). The stop came from the integration and not from the circuit:
on copies of the run's decks, ngspice with the signoff run's own start-up
file (one thread), a 1 Tohm shunt on every node (rshunt) moved the stop to
0.24 us in the driver-first order. With the step held to 1 ns instead of
the 2 ns that the output step gives, all three orders ran at all four
corners. The held outputs then agreed with the 2 ns runs within 0.5 mV
of common mode and 1 % of supply current at typical, slow_hot and
fast_hot, and each run took about 250 CPU-seconds against about 220. The
bench now holds the step to 1 ns at every corner. Signoff sim of the
start-up bench at each corner then found no failure in any order and read
the same figures as those copies, in 228 to 275 CPU-seconds a run, and
the clean-clone CI run of 999c5c9 passed it at every corner. ngspice named
no node at the stop ('cause unrecorded'), and the cause of the stop at 2 ns
was not found.
