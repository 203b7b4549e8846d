==========================================
Channel-select filter: datasheet
==========================================

1 Description
=============

The channel-select filter is a fully differential switched-capacitor
low-pass for the baseband of a low-power Bluetooth receiver on IHP SG13G2. It
samples at 4 MS/s from a 16 MHz clock. Its response is the eight-zero,
two-pole IIR function of the cited design (Design of CMOS IIR
switched-capacitor filters using FIR sections, Section 4.2), with the
passband edge at 800 kHz and the stopband edge at 1.2 MHz. Four second-order
direct-form FIR cells in the order 1, 3, 4, 2 give the zeros. A fifth FIR cell
(the pole cell) in the feedback path of an output summer gives the poles. Each
FIR cell multiplexes one gain-boosted folded-cascode OTA over four clock
phases of 62.5 ns, and the summer transfers once a sample over two phases.
The switches are thick-oxide NMOS driven to the 3.3 V rail by level-shifting
drivers. Every capacitor is an array of unit cap_cmim plates of one size per
block. A 4-bit binary bank scales C21 of the pole cell by -4 % to +4 %, which
trims the angle of the pole pair. A SystemVerilog phase generator makes the phases and sequences
the wake-up, and a supply sense holds it off until the driver rail is up.

.. code-block:: text

               +--------+   +--------+   +--------+   +--------+      +--------+
    inp/inn -->| cell 1 |-->| cell 3 |-->| cell 4 |-->| cell 2 |--Cn->| summer |--+--> outp/outn
               +--------+   +--------+   +--------+   +--------+  +-Cd>+--------+  |
                                                                  |                |
                                                                  |   +--------+   |
                                                                  +---| cell 5 |<--+
                                                                      +--------+
                                                                       trim[3:0]
    clk, en --> supply_ok --> phase_gen --> phases, bias_en, cmrst, ready, sample
    iref    --> bias_gen  --> six OTA bias currents, vcmi, vcmo

2 Ports
=======

The top cell is ``channel_filter`` (cells/channel_filter.spice). Its ports are
listed below.

.. list-table::
   :header-rows: 1

   * - port
     - direction
     - function
   * - inp, inn
     - input
     - differential input, common mode 0.5 to 0.7 V
   * - outp, outn
     - output
     - differential output, valid at the falling edge of sample
   * - clk
     - input
     - 16 MHz clock, 1.2 V logic
   * - en
     - input
     - asynchronous enable, low for power-down
   * - trim0 to trim3
     - input
     - static trim code of C21 in the pole cell, code 8 nominal
   * - ready
     - output
     - high once the wake-up sequence has released the filter
   * - sample
     - output
     - high during phase 3 once ready
   * - iref
     - input
     - 10 uA reference current, sunk by the bias generator
   * - vdd, vddh, vss
     - supply
     - core rail, switch-driver rail, ground

Every figure in this datasheet comes from testbenches that drive each input
through 1 kohm per side and load each output with 1 pF per side, taken on
sample. Drive each input through 1 kohm or less per side, because cell 1
samples the input on 4.3 pF per side within one 62.5 ns phase, and a source
of several kilohms (an RC anti-alias stage, for example) leaves each sample
unsettled.

3 Operating conditions
======================

The filter is specified over the conditions below. The sign-off corners
combine them as typical (tt, 1.20 V, 3.3 V, 27 C), slow_hot (ss, 1.08 V,
3.0 V, 85 C), slow_cold (ss, 1.08 V, 3.0 V, -40 C) and fast_hot (ff, 1.32 V,
3.6 V, 85 C), with the capacitor and resistor corners following the process.

.. list-table::
   :header-rows: 1

   * - quantity
     - minimum
     - typical
     - maximum
   * - vdd
     - 1.08 V
     - 1.20 V
     - 1.32 V
   * - vddh
     - 3.0 V
     - 3.3 V
     - 3.6 V
   * - temperature
     - -40 C
     - 27 C
     - 85 C
   * - clock
     -
     - 16 MHz
     -
   * - input common mode
     - 0.5 V
     - 0.6 V
     - 0.7 V
   * - reference current
     -
     - 10 uA
     -

Either rail may come up first. The enable of the phase generator is held low
until vddh exceeds vdd by about one thick-oxide threshold, which is a vddh of
about 2.0 to 2.2 V over the corners, so the common-mode reset always runs
with the switch drivers powered.

4 Specification
===============

The table below gives every row of the specification at every corner. The
figures come from the clean-clone CI run of commit 999c5c9, on transistors
with the logic co-simulated through d_cosim and the denominator cell
extracted from its drawn layout with its parallel fingers merged, every
other block from its schematic. The tone benches ran at a 1 ns step limit
and chgtol 1e-14, where the option ladder showed the edge figure converged
(doc/design_failures.rst Section 50). That run ended SIGNOFF OPEN, with
every row that it missed in the pending list.

.. list-table::
   :header-rows: 1

   * - row
     - limit
     - typical
     - slow_hot
     - slow_cold
     - fast_hot
     - run
   * - passband error at fs/20 (function rows)
     - 0.3 dB
     - 0.016
     - 0.225
     - 0.016
     - 0.033
     - CI, response
   * - edge error after trim (code)
     - 0.3 dB
     - 0.273 (6)
     - 0.933 (9, missed)
     - 0.041 (4)
     - 0.277 (5)
     - CI, edge
   * - edge error after trim, three typical mismatch samples
     - 0.3 dB
     - 0.265, 0.254, 0.271
     -
     -
     -
     - CI, edge
   * - edge error before trim, code 8 (stretch row)
     - 0.3 dB
     - 0.283
     - 0.934
     - 0.077
     - 0.292
     - CI, edge
   * - model against transistors at the edge
     - 0.2 dB
     - 0.020
     - 0.104
     - 0.140
     - 0.012
     - CI, edge
   * - stopband error at 1.2 MHz
     - 3 dB
     - 0.18
     - 0.79
     - 0.27
     - 0.17
     - CI, stopband
   * - THD at 0.6 Vpp differential
     - -50 dBc
     - -99.2
     - -76.8
     - -100.4
     - -85.3
     - CI, model
   * - wake-up
     - 1000 ns
     - 1064 (missed)
     - 1189 (missed)
     - 1689 or more (missed; the record ends before the common modes settle)
     - 1251 (missed)
     - CI, wakeup
   * - active current, vdd
     - 5 mA
     - 4.96
     -
     -
     -
     - CI, response
   * - active current, vddh
     - 0.3 mA
     - 0.189
     -
     -
     -
     - CI, response
   * - power-down current, both rails
     - 2 uA
     -
     -
     -
     - 1.26
     - CI, powerdown
   * - in-band output noise at 85 C (estimate)
     - 250 uVrms
     - 368 (missed)
     - 373 (missed)
     - 373 (missed)
     - 401 (missed)
     - CI, noise
   * - least phase margin, every OTA (schematic loops)
     - 55 deg
     - 61.8
     - 60.7
     - 62.3
     - 62.1
     - CI, stability
   * - least phase margin, extracted pole cell, fingers merged
     - 55 deg
     - 64.53
     - 62.83
     - 66.70
     - 62.12
     - CI, den_cell
   * - trim bank, largest departure of a code step from the mean step, extracted pole cell
     - 0.5 LSB
     - 0.038
     - 0.036
     - 0.036
     - 0.039
     - CI, den_cell
   * - start-up failures, three supply orders
     - 0
     - 0
     - 0
     - 0
     - 0
     - CI, startup

The rows that are missed are wake-up and noise at every corner and the edge
after trim at slow_hot. Each stands in
signoff/pending with its best figure. At slow_hot the edge reads 0.93 dB
before and after trim; the trim moves the pole angle, and the edge gain is
stationary in that angle, so the trim cannot restore the edge gain that
every cell and the summer lose to settling at slow_hot
(doc/design_failures.rst Sections 47, 63 and 64). Cell 1's OTA has twice the
output source current of the others, so that it no longer slews on a
full-scale step (Section 65). That lowered the stopband's third harmonic by
26 dB at slow_hot and raised the edge error at typical from 0.20 to 0.27 dB
(clean-clone CI runs of e53f899 and 3075162).

5 Response
==========

The magnitude against the ideal is shown below, with the transistor points of
the clean-clone CI run of 999c5c9 at each corner (denominator cell
extracted, fingers merged; plots by doc/plots.py from that run's records).
The passband detail gives the error of those points against the ideal. The
model sweep is that run's model at typical.

.. image:: response.png

.. image:: passband.png

The stopband row is read with a 1.2 MHz tone at the passband's full-scale
input, 0.44 V peak differential (the input that gives 0.3 V peak out at
200 kHz). The reader fits the tone beside the pole-pair transient and every
alias of its harmonics up to the seventh (0.4, 0.8, 1.6 and 2.0 MHz), over
40 output samples after 24 of settling. At typical the stopband holds up to
0.8 V peak differential out of band (2.65 dB against the 3 dB limit), and at
1.0 V the reading is refused, with the third harmonic's alias at 400 kHz at
48 mV (signoff sim of the stopband deck at each input, tight1 options,
schematic with the pole cell extracted, doc/design_failures.rst Section 61).
Those runs were made before cell 1's OTA took twice the source current
(doc/design_failures.rst Section 65) and were not repeated after it. At 0.44 V, in the clean-clone
CI run of 999c5c9 (same view), the alias is 32, 149, 60 and 2 uV at
typical, slow_hot, slow_cold and fast_hot.

6 Noise
=======

The noise figure is an estimate. It adds the OTA noise from .noise, folded
from its white floor over each loop's noise bandwidth and taken from the
in-band density below the passband edge, to the kT/C noise of the
capacitors read from the netlists, each shaped by the ideal response from its
node to the output. The storage capacitors' noise is shaped by the charge
that each keeps from one transfer to the next, from a charge-step
computation of every cell (doc/design_failures.rst Section 59). In the
noise bench of the clean-clone CI run of 999c5c9 (OTA schematic) the kT/C
part is 186 uVrms at every corner and the OTAs add 318 to 356 uVrms, mostly
folded white noise of the input pair and the sinks.

7 Wake-up and power-down
========================

In power-down every phase line is low, the bias generator opens the iref
path, and every OTA current path passes a thick-oxide device, so the filter
draws 1.26 uA at fast_hot with the clock running (powerdown bench,
clean-clone CI run of 999c5c9, logic as transistors). After en rises, the phase
generator enables the bias, holds the common-mode reset for six gated cycles
and then releases the filter. The output common modes then close at about
0.45 of their error per sample, and wake-up takes 1064 ns at typical (wakeup
bench, clean-clone CI run of 999c5c9). At slow_cold the same run gives
1689 ns or more: the record ends 2.33 us after en while the common modes
still shed only about half of their remaining error per sample, so the last
value that the reading is taken against is not yet final. The waveform of
the typical run is shown below.

.. image:: wakeup.png

8 Trim procedure
================

The 4-bit bank scales C21 of the pole cell from 0.96 to 1.04 times its
nominal value in 16 equal steps, with code 8 at 1.0027. In the drawn cell
(trim_bank bench of den_cell, extracted, clean-clone CI run of 999c5c9) no
code step departs from the mean step by more than 0.039 mean steps at any
corner, and the mean step is 34.08 fF at typical, 1.4 % above the unit of
0.08/15 of C21, because each unit's bottom-plate strap crosses its side's
top-plate track. C21 sets the angle of
the pole pair, and the passband edge sits on the peak that the pole pair
makes, so the bank moves the edge phase far more than the edge gain. On the
ideal response with C21 nominal (python/chfilter/trim.py, computed, not
simulated) the edge phase moves from +5.6 to -5.6 degrees over the codes,
about 0.75 degrees a code, while the edge gain moves only from -0.073 dB at
code 0 to +0.006 dB at code 10. The bank therefore trims the pole angle. It
cannot restore edge gain that the cells lose to settling, so the edge error
before trim must itself stay within the limit.

The trim procedure (python/chfilter/trim.py) applies the edge tone and the
fs/20 tone, corrects the edge phase for the tester's path delay with the
fs/20 phase, steps the code and keeps the code that minimises the complex
error at the edge, so in practice the edge phase chooses it. In CI it runs on the real-number model at each corner,
and the whole filter on transistors is then run at the chosen code. The plot
gives the edge gain and phase over the codes for a nominal part and for C21
off by 3 %, computed from the ideal response (python/chfilter/trim.py), not
from a simulation.

.. image:: trim.png

9 Layout
========

Only the pole cell is drawn (layout/den_cell.py). Its devices are the kit's
PCells in rows, wired by one strap per terminal and one track per net, with
the capacitor units in one common-centroid array inside a ring of dummies.
The trim bank's units take one row a side next to the array, in bit order,
and every bit's bottom-plate net runs between vss shields, since an off
bit's bottom plate floats. In the den_cell configuration of the clean-clone
CI run of 999c5c9 the cell is 460.3 x 1363.4 um, 627,510 um2, DRC-clean in
the kit's deck and matched by LVS, and the project's own script (make
rules, same run) finds no LU.b or wide-line spacing violation.

.. image:: den_cell_layout.png

10 Records outside CI
=====================

The block benches ran at the corner crossings from ``make crossings`` on
commit a86fe31 (schematic, the reworked OTA before its larger tail and the
second CMFB bank). Their results are given below.

.. list-table::
   :header-rows: 1

   * - crossing
     - OTA gain over +/-0.25 V
     - largest tap error
     - least phase margin
   * - fast_cold (ff, 1.32 V, -40 C)
     - 102.3 dB
     - 0.23 %
     - no figure, operating point fell back to a transient
   * - fast_hot_low (ff, 1.08 V, 85 C)
     - 75.2 dB (missed)
     - 0.39 %
     - no figure, operating point off the transient
   * - fast_wcs (ff, 1.32 V, 85 C, wcs passives)
     - 96.6 dB
     - 0.62 %
     - 65.6 deg
   * - slow_bcs (ss, 1.08 V, 85 C, bcs passives)
     - 75.3 dB (missed)
     - 0.83 %
     - 63.6 deg

At 1.08 V and 85 C the OTA falls just short of 76 dB over the cells' swing
whatever the process, and two crossings gave no loop figure, so the
crossings are not closed and stand in the pending list.

The 30-sample mismatch run (``make mismatch30``) was not run on this
design. The option ladder (``make ladder``) ran on it, and its table is in
doc/design_failures.rst Section 50: the edge, response and stopband benches
run at a 1 ns step limit and chgtol 1e-14, where the edge figure moved by
0.0024 dB at typical and 0.0125 dB at slow_hot against a 0.5 ns limit with
reltol 1e-4.
