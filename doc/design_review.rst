=======================================
Channel-select filter: design review
=======================================

The plan was reviewed before design work by reviewers who saw only the
specification and the plan, and who worked concrete cases through it by
hand. A second reading of the plan raised four more cases (S1 to S4). Each
finding below held for the plan as it stood, and the plan was changed. No
limit of the specification was eased.

1 Findings
==========

The table lists each finding, its severity, the fix and the test or run that
covers it. Status says whether that coverage exists in this revision.

.. list-table::
   :header-rows: 1
   :widths: 5 8 32 28 20 12

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
     - Status
   * - R1
     - high
     - With the typed-in feedback factors (1/9 for cell 3's C12 into C13),
       70 dB of gain and 0.05 % settling, the edge gain is -0.30 dB at code
       8, and the trim moves the edge gain by less than 0.08 dB, so nothing
       is left for extraction or mismatch.
     - Keep the three ratios of each cell exactly and rescale C13 and the
       pairs C10 with C22, C11 with C20 and C12 with C21 for a feedback
       factor of at least 0.4. Budget 76 dB, 0.02 % settling and 0.2 dB
       before trim.
     - ``test_every_transfer_has_beta_of_0_4``, ``test_implemented_keeps_each_ratio``,
       edge bench (pre-trim error) at every corner, OTA gain bench
     - covered, the edge rows are missed and pending
   * - R2
     - high
     - Cell 5 sampling Y while the summer settles cascades three settlings,
       and a summer that lags one phase makes the loop
       1 - 0.538 z^-2 + 0.769 z^-3 with a pole at -1.11.
     - The summer samples in phase 1 and transfers in phases 2 and 3, and
       cell 5 samples Y at the end of phase 3. The ideal is derived from this
       schedule.
     - ``test_loop_denominator_and_poles``, response bench
     - covered
   * - R3
     - high
     - At 0.6 Vpp differential out, cell 2's output and cell 3's chain nodes
       reach 0.266 V per side in the order 1, 2, 3, 4.
     - Order the cells 1, 3, 4, 2 and scale storage capacitors so that no
       chain node exceeds 0.25 V per side. Hold gain and THD over
       +/-0.3 V per side.
     - ``test_swing_of_every_node``, ``test_order_1234_swings_higher``, OTA gain
       bench; THD from the model
     - covered, THD from the model bench
   * - R4
     - high
     - 130 pF per side of kT/C capacitance plus 140 uVrms of OTA noise gives
       up to 289 uVrms, and OTAs sized for 30 MHz loops take 5.8 to 8.6 mA.
     - 200 uVrms of kT/C (about 210 pF per side), 120 uVrms of OTA noise,
       input pairs at gm/Id of 20 or more. A sizing script closes noise,
       settling and current together.
     - ``test_committed_units_meet_ktc_budget``, noise bench, response bench
       currents
     - covered
   * - R5
     - high
     - A 45 us whole-filter run is estimated at 30 to 120 CPU minutes.
     - Measure CPU seconds per simulated microsecond first and plan bench
       lengths from it.
     - first timed run and the later ones, recorded in the design failures
       note; the logic takes about half of a run, and its co-simulation is
       pending
     - covered
   * - R6
     - high
     - With en low and the clock running, synchroniser flip-flops and the
       clock gate take 0.85 uA at fast_hot.
     - The kit clock gate comes first, latched by the raw en, and every
       flip-flop sits behind it in reset.
     - powerdown bench with the clock running
     - covered, thick-oxide current paths in the OTA
   * - R7
     - high
     - In a .ac or .noise deck the operating point fails and ngspice falls
       back to a transient one with a wrong bias.
     - Turn the fallback off, give capacitor-only nodes a bench-only DC path
       and check the operating point before printing.
     - stability and noise benches
     - covered
   * - R8
     - medium
     - An ideal 10 uA source into the opened iref pin drives it far past the
       rails in power-down.
     - The bench feeds iref from a PMOS mirror on vdd. The pin stays between
       the rails.
     - powerdown and wakeup benches print the iref pin voltage
     - covered
   * - R9
     - medium
     - With en just after a clock edge, release comes at 687.5 ns and
       settling at 962.5 ns, and a step just before an edge hides 62.5 ns.
     - Count release from the bias enable and step en on both sides of an
       edge, keeping the later result.
     - wakeup bench, logic bench
     - covered, the wake-up row is missed and pending
   * - S1
     - medium
     - The error that the summer makes is multiplied by 1/(1 + F), which is
       0.81 near DC, 1.44 at 0.13 fs and 4.55 at 0.2 fs. A tone at fs/15 puts
       its third harmonic on the passband edge, where a -60 dBc error reads
       about -47 dBc. The planned THD tones (near DC and 0.13 fs) miss it.
     - The THD bench adds a tone at fs/15 and a sweep over the passband, and
       reports the worst result at each corner.
     - model bench
     - covered
   * - S2
     - medium
     - The output is valid once in four clock cycles, and after a wake-up
       phase 1 may fall on any of them. No port told the next stage which.
     - The phase generator drives a sample output, high during phase 3 once
       ready, with the output valid at its falling edge. Bench loads and the
       output reading use only that strobe.
     - logic bench (strobe checks), every whole-filter bench
     - covered
   * - S3
     - medium
     - Loop crossover follows beta over load, which changes with the phase.
       A phase with lower beta but much lower load can have the least phase
       margin, and a bench that checks only the highest-beta phase misses it.
     - The stability bench runs the differential and common-mode loops of
       every OTA in every phase with that phase's feedback, input and load
       capacitance, and reports the least margin.
     - stability bench (at typical the least margin sits in cell 4's
       C12-to-C13 transfer, not in its highest-beta phase)
     - covered
   * - S4
     - medium
     - The trim reads absolute phase at 800 kHz, which moves 1.4 degrees per
       percent of C21, so 15 ns of tester path delay is trimmed as a 3 %
       error and costs 0.34 dB at 700 kHz.
     - The procedure also measures the fs/20 tone, whose phase hardly
       depends on the code, and subtracts four times its phase error from
       the edge phase. Its tests include an unknown path delay.
     - ``test_trim.py`` (delays of 0, 15 and 40 ns give the same code, and
       the uncorrected search is shown to pick another)
     - covered, run on the model in the edge bench

2 Findings on the first cut
===========================

The first whole filter on transistors was reviewed in the same way, from its
decks and from reruns of its block benches at the corners where it missed.
The table lists those findings in the same form.

.. list-table::
   :header-rows: 1
   :widths: 5 8 32 28 20 12

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
     - Status
   * - R10
     - high
     - The synthesised logic as transistors holds or skips a state at
       fast_hot with a 2 ns maximum step, so the phase sequence slips in
       whole-filter runs.
     - The whole-filter benches co-simulate the gate netlist through
       d_cosim. Benches that keep the logic as transistors use a 0.5 ns
       step. Every whole-filter reader refuses a strobe period other than
       250 ns after ready, over the whole record.
     - logic_alone bench at every corner, ``test_readout.py`` (slips before,
       inside and after the window), every whole-filter reader
     - covered
   * - R11
     - high
     - 100 ohm into one clock gate is a sub-picosecond RC that stalls the
       time step.
     - Clock and enable reach the filter through 50 ohm into 1 pF of pad,
       ESD and wire capacitance.
     - every whole-filter bench at every corner
     - covered
   * - R12
     - high
     - The numerical error of the whole-filter figures was never shown.
     - One run of each whole-filter bench at typical with the step halved
       and reltol ten times tighter.
     - ``make ladder`` (doc/design_failures.rst Sections 46 and 50)
     - taken over by R20: every whole-filter bench at typical over the
       ladder, the edge at slow_hot as well
   * - R13
     - high
     - The OTA gain falls to 45.8 dB at +/-0.3 V per side at slow_hot.
     - An OTA with 76 dB over the swing that each cell uses, at every corner.
     - OTA gain bench at every corner (``make blocks``), edge bench
     - covered over +/-0.25 V per side, which the cells use; +/-0.3 V is missed at slow_hot
   * - R14
     - high
     - The OTAs make 414 uVrms of in-band noise against 120 uVrms budgeted.
     - OTA with an excess noise factor near 2, white floor for the aliased
       band.
     - noise bench at 85 C, OTA noise deck with its largest devices
     - covered, the row is missed and pending
   * - R15
     - high
     - No bench measures one cell, so the edge error cannot be traced.
     - A tap bench for each FIR cell and the summer, and the whole-filter
       response computed from the measured taps.
     - tap benches at every corner, ``test_taps.py``
     - covered (it traced the typical error to the summer's load)
   * - R16
     - medium
     - The OTA block decks run only by hand.
     - Each block deck runs from the configuration or a make target.
     - benches/blocks.toml (``make blocks``)
     - covered
   * - R17
     - medium
     - Every capacitor is one square plate, so ratios rest on perimeter
       terms and no common-centroid array can be drawn.
     - Arrays of repeated unit cap_cmim instances of one size per block.
     - ``test_netlist.py``, LVS of the drawn cell
     - covered
   * - R18
     - high
     - With the core rail 0.5 us before the driver rail, the sequencer
       releases the common-mode reset before the switch drivers have a
       supply, and at slow_cold every OTA output stays near the core rail.
     - The enable of the phase generator waits for the driver rail
       (cells/supply_ok.spice), and the output common-mode buffer sinks and
       sources the switched load.
     - startup bench at every corner
     - covered
   * - R19
     - high
     - The drawn cell's wiring puts 30 to 60 fF on the inner nodes of each
       phase driver, which slows the falling edge of the gate lines past the
       next phase's rising edge at the slow corners.
     - Wider input stages in the drawn cell's drivers (kin = 4), so that
       every gate line falls ahead of the next one's rise.
     - tap_cell5 on the extracted cell at slow_hot and slow_cold, edge and
       model benches at every corner
     - covered in the drawn cell; the other blocks are not drawn

3 Findings on the drawn cell, the model and the corners
=======================================================

The drawn cell, the model and the corner runs were reviewed from the
netlists, benches, readers, model inputs, layout script and pending list,
with a clean-clone CI run of 0d9adf4 and short runs that changed only bench
options or pin ties. The table lists those findings in the same form. R21,
R24, R25, R27 and R28 are the work that follows the simulation repairs, and
all but R27 stay open here.

.. list-table::
   :header-rows: 1
   :widths: 5 8 32 28 20 12

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
     - Status
   * - R20
     - high
     - The edge figure moved with the simulator's options by more than the
       limit's margin, and the deck stopped with "timestep too small" on
       the ideal sources of a trim pin and the 3.3 V supply at tight
       options.
     - Supplies, trim bits and reference through chip pin models
       (benches/chip_pins.inc) in every whole-filter, tap and block bench;
       a ladder of options per whole-filter bench, and CI at the options
       where each figure converged.
     - ``make ladder`` (benches/ladder.py), its table in
       doc/design_failures.rst Section 50
     - covered for the whole-filter benches at typical and the edge at
       slow_hot (converged at a 1 ns limit and chgtol 1e-14, which CI
       runs); the stopband's last two rungs and the block benches at tight
       options are open, in the pending row convergence_runs
   * - R21
     - high
     - The trim cannot carry the edge error: the edge gain is stationary in
       the code, and phase chooses it.
     - Edge error before trim within 0.25 dB at every corner, slow_hot
       closed in the circuit; the datasheet says what the bank does.
     - edge bench at every corner; trim tests
     - open: the datasheet says what the bank does (Section 8 of the
       datasheet); two attempts on slow_hot, a reference proportional to
       temperature and OTA current moved to the summer, each predicted
       from the tap benches (Design failures, Sections 63 and 64), left it
       at 0.66 and 0.81 dB
   * - R22
     - high
     - Railed gain points, transient fallbacks of the operating point and
       stalled tap records reached the model's parameters.
     - The model refuses held-0 gain points within the swing that it uses,
       the runner fails on a fallback, a tap fit fails past 0.2 % residual.
     - ``test_model.py``, ``test_spice.py`` and their cases in tests/cases;
       model and edge benches at every corner
     - covered (doc/design_failures.rst Section 53)
   * - R23
     - medium
     - The co-simulated logic was calibrated with the phase lines loaded by
       kin = 1 drivers, lighter than the drawn cell's.
     - The logic benches loaded as built, the cosim edges, delays and
       currents retyped from them, and a test of the loads.
     - ``make logic-alone``, ``test_line_loads.py``
     - covered (doc/design_failures.rst Section 54)
   * - R24
     - medium
     - C21 and C22 have odd unit counts per side, so their arrays are not
       common-centroid.
     - Even counts per side or the odd unit at the centre, with a centroid
       test.
     - that test; LVS of the drawn cell
     - covered (Design failures, Section 60)
   * - R25
     - high
     - Noise and current are out of balance; the storage capacitors' noise
       shaping is missing from the estimate.
     - Correct the shaping, then three recorded attempts on current reuse,
       excess noise factor and input-pair area.
     - noise bench; a test of the estimate against a charge-step
       computation
     - open: the estimate now shapes the storage capacitors' noise and
       is tested against charge steps (Design failures, Section 59); the
       attempts on current reuse, excess noise and input-pair area were
       not made, and the noise row is pending
   * - R26
     - high
     - CI does not land on a 2-core machine within 120 minutes.
     - Pins as a chip has them, merged fingers of the extracted cell, no
       code-8 transistor run in mismatch samples, CPU time of every run in
       its log and a table by bench; rows, corners and samples all kept.
     - .ci/run's own CPU figure, ``make cost`` and the README's table
     - open: CI at the converged options stays far above 200 CPU-minutes
       (pending row ci_cost, doc/design_failures.rst Sections 51 and
       62); the stopband record is 16.95 us instead of 25.95 us (Section
       61); shared bias lines were not tried
   * - R27
     - high
     - The stopband reading at the slow corners fails on a third harmonic
       made inside the filter and aliased into the passband.
     - Find where it is made and repair that stage; read at the passband's
       full-scale input, fitting aliases to the seventh harmonic.
     - stopband bench at every corner; the reader's tests; tone_cell1
       bench at every corner
     - covered: cell 1's slewing repaired (Design failures, Section
       65); the stopband row is met at every corner (clean-clone CI run
       of 999c5c9), with the alias at slow_hot still 0.72 of the tone
   * - R28
     - medium
     - Wake-up is set by the common-mode step at release.
     - A reset that leaves each common-mode loop at its working point.
     - wake-up bench at every corner
     - open; the wakeup row is pending
   * - R29
     - low
     - The drawn trim bank stepped 1.38, 3.06, 5.20 and 8.85 units because
       off bits' floating plates coupled to other bits.
     - Bottom-plate nets between vss shields, one row a side.
     - trim_bank bench of den_cell, every corner
     - covered
   * - R30
     - low
     - Datasheet put the supply sense 2 V above vdd, named no source or
       load, called slow_cold wake-up final.
     - One thick-oxide threshold above vdd; 1 kohm source, 1 pF load;
       1689 ns or more.
     - no bench
     - covered
