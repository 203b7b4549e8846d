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
