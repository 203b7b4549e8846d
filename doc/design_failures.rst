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
typical on the schematic, over 1.5 us from power-up (wake-up included).

.. list-table::
   :header-rows: 1

   * - run
     - netlist
     - reltol
     - CPU s per simulated us
   * - first rough filter
     - 34 local phase drivers, logic as transistors
     - 1e-4
     - 167
   * - shared drivers
     - 13 phase drivers, logic as transistors
     - 1e-4
     - 113
   * - shared drivers
     - 13 phase drivers, logic as transistors
     - 1e-3
     - 69
   * - logic alone
     - phase generator, 398 transistors
     - 1e-4
     - 29

The first rough filter cost 167 s per simulated microsecond, so a 26 us
record would take 72 minutes. Two changes brought it to 69 s/us. The
numerator cells and the summer now share one driver per phase line at the
top level (the pole cell keeps its own, since it is the drawn block), and the
whole-filter benches run at ngspice's default reltol of 1e-3. The logic alone
costs 29 s/us at reltol 1e-4 against 113 s/us for the whole filter, about a
quarter, and it stays as transistors in every whole-filter bench.

Bench lengths follow from 69 s/us. The fs/20 tone settles to 0.001 dB in 30
samples after a raised-cosine onset of 8 samples (ideal response, Python), so
the response bench reads 20 samples after 30. The edge and stopband tones sit
near the poles and keep 60 samples of settling.

4 Feedback factor with plate parasitics
=======================================

The count search first assumed a flat 0.25 pF on each virtual ground. With the
plate and switch parasitics counted per capacitor, cell 5's C12 to C13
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
