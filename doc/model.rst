=========================================
Channel-select filter: real-number model
=========================================

The model in model/ follows every charge transfer of the filter in
SystemVerilog real arithmetic and runs in Icarus (``iverilog -g2012``). Each
FIR cell and the summer is one module. At the fall of each phase the module
computes the output that its OTA reaches in that phase, and the capacitors
that the schedule connects take their charge from it. The top,
``filter_model``, wires the numerator cells in the order 1, 3, 4, 2 and closes
the pole loop through the summer and cell 5. Its output is valid at the fall
of phase 3, when the sample strobe falls.

1 Transfers
===========

A transfer into a feedback capacitor reaches the output v that solves
v (1 + 1/(A(v) beta)) = q, where q is the output at infinite gain, beta is the
feedback factor of that phase and A(v) is the OTA gain at the differential
output v. The output then settles from its value at the start of the phase
as v + (v_start - v) exp(-t/tau), with t the time for which the phase is
high. Gain that falls with swing compresses the output, which is the source
of distortion in the model.

The transfers of each phase are listed below, as the cell netlists schedule
them.

.. list-table::
   :header-rows: 1

   * - phase
     - numerator cell
     - pole cell (cell 5)
     - summer
   * - 1
     - C13, C20, C21 into C22, C10 samples the input
     - C13, C21 into C22 (D)
     - Cn, Cd sample X and D, Cf reset
   * - 2
     - C12 into C13, C22 reset
     - C12 into C13, C22 reset
     - Cn, Cd into Cf
   * - 3
     - C11 into C12, C21 samples the output
     - C10 samples Y, output at rest
     - Cn, Cd into Cf (Y)
   * - 4
     - C10 into C11, C20 samples the output
     - C10 into C12, C21 samples the output
     -

2 Parameters
============

Each parameter is named after the cell equation that it enters. The model
and edge benches set them for their corner and mismatch sample from block
runs made in the same bench, and write them to filter_parameters.svh beside
the runs. The sources are given in the table below.

.. list-table::
   :header-rows: 1

   * - parameter
     - meaning
     - source
   * - C10_C11, C11_C12, C12_C13, C10_C12
     - ratios of the inner transfers, which set the inner swing
     - cap_cmim sizes in the generated cell netlists
   * - C13_C22, C20_C22, C21_C22
     - ratios of the phase-1 transfer into the output
     - fitted so that the model's taps equal the measured taps
   * - TAU
     - settling time constant of a cell's transfers
     - fitted so that the model's tail tap equals the measured tail
   * - CN_CF, CD_CF, CARRY
     - summer ratios and the share of the previous output carried past
       its reset
     - summer taps and tails
   * - BETA1 to BETA4, BETA
     - feedback factor of each transfer
     - netlist capacitors with the plate, switch and OTA input strays of
       sizing.py
   * - GAIN_CURVE
     - OTA gain over differential output swing
     - OTA gain bench swept from -1.0 to 1.0 V

The taps come from the tap benches, shortened to 3.1 to 3.3 us with the fit
starting at 0.7 us. At typical the shortened runs give taps within 0.02 % of
the full 4.1 us decks (signoff sim, schematic). A fit whose rms residual
exceeds 0.2 % of the input pulse fails the bench, because the record has
stalled or not settled. At typical the residuals of the numerator cells and
the summer were below 0.6 % of that limit, and that of the pole cell 14 % of
it.

Every OTA output of the model stays within 0.5 V differential, twice the
sizing's swing limit per side. The gain bench's own operating-point check
marks a point where its booster has railed (beyond 0.8 V at typical). Such a
point fails the bench if it lies within 0.5 V or is the first point past it,
and further out it is left out of the curve. The curve is held at the end
values of the points that remain. A block run whose DC operating point falls
back to a transient one fails as well.

The C21 trim enters cell 5 as 0.96 plus 0.08/15 of the nominal C21 per code,
as in the trim bank. Without a parameter file the model holds the implemented
unit counts and an OTA of 200 dB, and then equals the ideal H(z) at the chosen
trim code.

3 Limits of the model
=====================

Each block run is its own ngspice run, so in a mismatch sample it draws other
mismatch than the same block inside the whole filter. The model of a sample
therefore differs from that of the next, but not by the mismatch of the
whole-filter run that it is compared with.

Settling is a single time constant per cell, fitted to one tail tap. Charge
injection, the pedestal and nonlinear settling stay in the taps only at the
tap bench's level of 0.2 V differential. The logic bench runs the model with
its defaults, because it has no corner.
