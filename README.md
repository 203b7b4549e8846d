# Channel-select filter

A fully differential switched-capacitor channel-select filter for the baseband of a low-power Bluetooth receiver on IHP SG13G2. It samples at 4 MS/s from a 16 MHz clock and realises an eight-zero, two-pole IIR low-pass with a passband edge of 800 kHz and a stopband edge of 1.2 MHz. Four second-order direct-form FIR cells in cascade give the zeros, and a fifth FIR cell in the feedback path of an output summer gives the poles. Each FIR cell multiplexes one folded-cascode OTA over four clock phases, and a 4-bit trim bank on C21 of the pole cell trims the angle of the pole pair, and with it the phase at the passband edge, in production. A SystemVerilog phase generator makes the four non-overlapping phases and sequences the wake-up.

## 1 Block diagram

```
            +--------+   +--------+   +--------+   +--------+      +--------+
 inp/inn -->| cell 1 |-->| cell 3 |-->| cell 4 |-->| cell 2 |--Cn->| summer |--+--> outp/outn
            +--------+   +--------+   +--------+   +--------+  +-Cd>+--------+  |
                                                               |                |
                                                               |   +--------+   |
                                                               +---| cell 5 |<--+
                                                                   +--------+
                                                                    trim[3:0]
 clk, en --> phase_gen --> phases, bias_en, cmrst, ready, sample
 iref    --> bias_gen  --> six OTA bias currents, vcmi, vcmo
```

## 2 Ports

The top cell is `channel_filter` (cells/channel_filter.spice).

| port | direction | function |
|---|---|---|
| inp, inn | input | differential input, common mode 0.5 to 0.7 V |
| outp, outn | output | differential output, valid at the falling edge of sample |
| clk | input | 16 MHz clock, 1.2 V logic |
| en | input | asynchronous enable, low for power-down |
| trim0 to trim3 | input | static trim code of C21 in cell 5 |
| ready | output | high once the wake-up sequence has released the filter |
| sample | output | high during phase 3 once ready, the output is valid at its falling edge |
| iref | input | 10 uA reference current, sunk by the bias generator |
| vdd, vddh, vss | supply | 1.08 to 1.32 V core, 3.0 to 3.6 V switch drivers, ground |

The figures of Section 3 come from testbenches that drive each input through 1 kohm per side and load each output with 1 pF per side, taken on sample. Cell 1 samples the input on 4.3 pF per side within one 62.5 ns phase, so each input must be driven through 1 kohm or less per side.

## 3 Results

The table gives the figure of every row from the clean-clone CI run of commit 999c5c9 (.ci/run with an empty HOME, passed), on transistors with the logic co-simulated and the denominator cell extracted from its drawn layout with its fingers merged, every other block from its schematic. The tone benches ran at a 1 ns step limit and chgtol 1e-14, where the option ladder showed the edge figure converged (doc/design_failures.rst Section 50). `signoff run signoff/den_cell.toml` ended SIGNOFF PASS, and the channel_filter configuration SIGNOFF OPEN: every row that it missed stands in signoff/pending with its reason, and all four planted faults were caught. The run before the trim bank was redrawn, of 85b21f6, read the edge rows within 0.02 dB of these and the model agreement within 0.013 dB, and refused the stopband fit at slow_cold. The datasheet (doc/datasheet.rst) gives the same figures with the runs outside CI.

| row | limit | typical | slow_hot | slow_cold | fast_hot | run |
|---|---|---|---|---|---|---|
| function_typical, function_corners, passband error at fs/20 | 0.3 dB | 0.016 | 0.225 | 0.016 | 0.033 | CI, response |
| edge_trimmed, edge error after trim (code) | 0.3 dB | 0.273 (6) | 0.933 (9, missed) | 0.041 (4) | 0.277 (5) | CI, edge |
| edge_trimmed_mismatch, three typical samples | 0.3 dB | 0.265, 0.254, 0.271 | | | | CI, edge |
| edge_before_trim (stretch), at code 8 | 0.3 dB | 0.283 | 0.934 | 0.077 | 0.292 | CI, edge |
| model_agreement, model against transistors at the edge | 0.2 dB | 0.020 | 0.104 | 0.140 | 0.012 | CI, edge |
| stopband, error at 1.2 MHz and 0.44 V peak in | 3 dB | 0.18 | 0.79 | 0.27 | 0.17 | CI, stopband |
| thd, from the model | -50 dBc | -99.2 | -76.8 | -100.4 | -85.3 | CI, model |
| active_core, vdd current | 5 mA | 4.96 | | | | CI, response |
| active_driver, vddh current | 0.3 mA | 0.189 | | | | CI, response |
| wakeup | 1000 ns | 1064 (missed) | 1189 (missed) | 1689 or more (missed; the record ends before the common modes settle) | 1251 (missed) | CI, wakeup |
| powerdown, both rails | 2 uA | | | | 1.26 | CI, powerdown |
| noise, in band at 85 C (estimate from OTA .noise and kT/C) | 250 uVrms | 368 (missed) | 373 (missed) | 373 (missed) | 401 (missed) | CI, noise |
| stability, least phase margin of every OTA (schematic loops) | 55 deg | 61.8 | 60.7 | 62.3 | 62.1 | CI, stability |
| startup, failures | 0 | 0 | 0 | 0 | 0 | CI, startup |
| logic_bench, logic_reset | 0 | 0 and 0 | | | | CI, logic (Icarus) |
| flow rows: violations, setup and hold slack at the slow and fast Liberty corners | 0, 0 ns or more | 0 violations, setup 7.44 and 7.77 ns, hold 0.245 and 0.074 ns | | | | CI, flow |
| den_cell DRC (kit deck), LVS | 0, match | 0 errors, match | | | | CI, den_cell |
| den_cell stability, extracted, fingers merged | 55 deg | 64.53 | 62.83 | 66.70 | 62.12 | CI, den_cell |
| den_cell trim_bank, largest departure of a code step from the mean step, extracted | 0.5 LSB | 0.038 | 0.036 | 0.036 | 0.039 | CI, den_cell |

The logic's supply current in the co-simulated benches comes from transistor runs of the logic alone at the same corner, on the phase lines loaded as built (doc/design_failures.rst Section 54), drawn by a source in cells/phase_gen_cosim.spice, so the active-current figures include it. The power-down bench keeps the logic as transistors at a 0.5 ns step.

### 3.1 Cost of CI

The clean-clone run of 999c5c9 took 79.2 minutes on 8 cores and 529.2 CPU-minutes (.ci/run's own figures), against 56.7 and 378.2 for 85b21f6. CI stays more than twice the 200 CPU-minutes that a 2-core machine allows in 120 minutes, and it stands in the pending list with its attempts (doc/design_failures.rst Sections 20, 23, 44, 51, 61 and 62). Its simulations took the CPU time below, from the run_cpu_s line of each ngspice run (`make cost`). The start-up bench holds its step to 1 ns, which costs about 30 CPU-seconds more in each of its twelve runs (doc/design_failures.rst Section 68). Side by side on this machine, the wake-up bench at typical took 380 CPU-seconds with the pole cell as drawn in 85b21f6 and 383 as drawn now (signoff sim, extracted, both read 1063.6 ns), against 278 a corner on average in the CI run of 85b21f6, so the rise since that run comes from the machine and not from the redrawn cell.

| bench | runs | CPU minutes |
|---|---|---|
| edge | 60 (7 configurations) | 200.2 |
| stopband | 4 | 108.1 |
| response | 4 | 60.0 |
| startup | 12 | 49.3 |
| wakeup | 8 | 26.2 |
| model | 28 | 16.8 |
| fault c13_count_slip | 28 | 15.2 |
| stability (both configurations) | 28 | 15.2 |
| noise | 48 | 15.2 |
| fault output_compensation_missing | 24 | 11.0 |
| powerdown | 1 | 2.6 |
| trim_bank (den_cell) | 4 | under 0.1 |
| all simulations | 249 | 519.8 |

## 4 Set-up and use

The project needs the IHP SG13G2 PDK under `$PDK_ROOT`, ngspice 45 with the kit's OSDI models, Yosys with read_slang, Icarus Verilog 13, OpenROAD-flow-scripts under `$FLOW_HOME`, Python 3 with the packages in python/requirements.txt, and the sign-off command `signoff`. `signoff` is the project's sign-off tool. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in signoff/pending.

On a fresh machine, this command installs the Python packages, synthesises the phase generator and runs the whole filter at the typical corner, printing its passband gain against the ideal:

    make response

This command installs the Python packages, runs the Python tests, synthesises the logic, draws the denominator cell and measures the project's own rules on it, runs `signoff run` on every configuration in signoff/ and prints the pending list. Continuous integration (.ci/run) calls it after checking the tools.

    make check

Every whole-filter bench except the power-down one runs the phase generator in Icarus through ngspice's d_cosim (cells/phase_gen_cosim.spice in place of build/logic/phase_gen.spice). `make logic` compiles the gate netlist for it and writes one SDF file for each corner into build/logic/cosim. The delay scales in rtl/cosim_corners.txt and the edge times and currents in the cell file come from the logic_alone bench on transistors. A 5 us record at typical took 43 CPU seconds per simulated microsecond against 100 with the logic as transistors at a 0.5 ns step, and the held outputs of the two differed by 0.26 mV at most (`make logic-compare`, schematic with the first OTA, one machine, same load).

The denominator cell is the one drawn block. `make layout` runs layout/den_cell.py, which reads the cell's device list from its SPICE files (flattened through ota, phase_driver, phase_delay and trim_bank), places the kit's PCells in rows by block and kind and wires them with one strap per terminal and one Metal3 track per net in the channel beside each row. A net that leaves its channel rises on Metal4 beside its own terminals, or in a trunk field left of the rows where it reaches the capacitor array. The plates of C10, C12, C13, C21 and C22 share one array inside a ring of dummy units. Every pair of slots mirrored through the array's centre holds two plates of one size from one side of one capacitor, so each side of every capacitor has its centroid on the centre. For this the 0.72-unit remainder of C21 and the odd unit of C22 are drawn as two half plates per side, each centred in its slot, and the array's rows are set at one pitch, since their wiring channels would otherwise differ in height with the nets of each row. The OTA's input pair and folding sinks are interdigitated. The trim bank's units take one row a side next to the array, in bit order. An off bit's bottom plate floats, so every bit's bottom-plate net runs between vss shield tracks in each channel and between vss shield trunks in the trunk field, and the other nets of a channel never cross it. The OTA's two clock delay capacitors take a row of their own, so that their 3.3 V clock tracks never run beside the common-mode feedback nets, starting where the OTA's capacitor row ends, since their wiring is part of that clock delay. The script writes build/layout/den_cell.gds and build/layout/den_cell_lvs.spice, the schematic that LVS compares, which is the same SPICE with its wire and plate estimates left out. `make rules` measures LU.b and the wide-line spacing rules on the GDS with python/chfilter/rules.py and fails on any violation, and `make layout-picture` renews doc/den_cell_layout.png. `make extract` has signoff extract the drawn cell with Magic and merges the parallel fingers of that netlist into one device each (python/chfilter/fingers.py, every parasitic capacitor kept), writing build/layout/den_cell_merged.spice, which both configurations name as the cell's extracted netlist. Once drawn, the cell is simulated extracted in every whole-filter bench, and signoff/den_cell.toml checks its DRC, LVS, the phase margin of its OTA (benches/den_cell_loop.sp, each phase of the whole extracted cell held in turn) and the steps of its trim bank (benches/trim_bank.py, every element of the extracted netlist on the bank's bottom-plate nets, read at every code with the bottom C21 nets driven differentially and every other net held).

These make targets run records that CI leaves out: `make logic-alone` (the logic alone, on transistors and co-simulated, at every corner), `make taps` (the three taps of every cell and the summer at every corner, and the whole-filter errors that they predict), `make tones` (cell 1 alone on the stopband tone at every corner, with the third harmonic at its internal nodes), `make blocks` (the OTA, bias, driver and switch decks at every corner), `make crossings` (each block's shortest bench at the corner crossings that CI leaves out), `make ladder` (each whole-filter bench and the model's tap runs over a ladder of integration options, with stall checks at the tightest options over the first 3 us at the other corners; benches/ladder.py writes build/ladder/results.csv with each run's CPU time) and `make mismatch30` (the edge bench over 30 fixed-seed mismatch samples). `make plots` renews the datasheet plots from the records of a sign-off run, and `make cost` prints the CPU time of its simulations by bench and planted fault, from the run_cpu_s line that every deck prints (benches/run_cpu.py).

## 5 Repository

| folder | content |
|---|---|
| cells/ | SPICE subcircuits, one block a file; fir_cell1 to fir_cell4, den_cell and summer are generated by python/chfilter/netlist.py |
| rtl/ | phase generator and its synthesis script |
| python/chfilter/ | ideal response, sizing, netlist generator, tone reading, noise estimate, trim procedure, model parameters, layout rule script |
| model/ | real-number SystemVerilog model of the cells, the summer and the filter |
| benches/ | ngspice decks and the scripts that read them |
| layout/ | layout script of the denominator cell, its netlist reader and the picture script |
| tests/ | Python tests, logic testbenches, planted faults |
| flow/ | OpenROAD flow set-up of the phase generator |
| signoff/ | sign-off configuration, locked limits and the pending list |
| doc/ | datasheet, model description, design review, design failures, plots and their script |
