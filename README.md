# Channel-select filter

A fully differential switched-capacitor channel-select filter for the baseband of a low-power Bluetooth receiver on IHP SG13G2. It samples at 4 MS/s from a 16 MHz clock and realises an eight-zero, two-pole IIR low-pass with a passband edge of 800 kHz and a stopband edge of 1.2 MHz. Four second-order direct-form FIR cells in cascade give the zeros, and a fifth FIR cell in the feedback path of an output summer gives the poles. Each FIR cell multiplexes one folded-cascode OTA over four clock phases, and a 4-bit trim bank on C21 of the pole cell sets the passband edge in production. A SystemVerilog phase generator makes the four non-overlapping phases and sequences the wake-up.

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

## 3 Results

The table gives the first-cut figures of every row at typical unless it says otherwise. All come from the schematic on transistors (no layout is extracted yet and the real-number model is not built). The run is named beside each figure: "CI" is the clean-clone run of .ci/run on commit 1d5fd45, whose verdict was SIGNOFF FAIL because the missed function_typical, stopband and startup rows were not yet in the pending list. After that run the pending list was completed and the wakeup, powerdown and startup benches moved from the damped trapezoidal rule to gear; CI has not been run again since.

| row | limit | figure | run |
|---|---|---|---|
| function_typical, passband error at fs/20 | 0.3 dB | 0.349 dB (missed) | CI, response bench |
| edge_before_trim, edge error at code 8 | 0.3 dB (stretch) | 1.64 dB at slow_cold, 4.24 dB at slow_hot, 1.46 dB in one typical mismatch sample; the typical run stalled | CI, edge bench |
| stopband, error at 1.2 MHz | 3 dB | 0.58 dB (14.5 dB at fast_hot, phase slip) | CI, stopband bench |
| active_core, vdd current | 5 mA | 4.63 mA | CI, response bench |
| active_driver, vddh current | 0.3 mA | 0.157 mA | CI, response bench |
| wakeup | 1000 ns | 1312 ns (missed) | CI, wakeup bench |
| powerdown, both rails at fast_hot | 2 uA | 3.17 uA (missed) | CI, powerdown bench |
| noise, in band at 85 C | 250 uVrms | 460 uVrms, 414 of it from the OTAs (missed) | CI, noise bench (estimate from OTA .noise and kT/C) |
| stability, least phase margin | 55 deg | 56.4 deg (55.5 at fast_hot) | CI, stability bench |
| startup, failures | 0 | 0 (1 at fast_hot, slow corners stalled) | CI, startup bench |
| logic_bench, logic_reset | 0 | 0 and 0 | CI, logic bench (Icarus) |
| flow rows | 0 violations, slack 0 ns or more | 0 violations, setup 7.44 and 7.77 ns, hold 0.245 and 0.074 ns (slow, fast) | CI, flow bench |

A whole-filter run costs 68 CPU seconds per simulated microsecond with one ngspice thread on an idle machine (doc/design_failures.rst, Section 3). The rows that miss, and the parts not built yet, stand in signoff/pending with their reasons.

## 4 Set-up and use

The project needs the IHP SG13G2 PDK under `$PDK_ROOT`, ngspice 45 with the kit's OSDI models, Yosys with read_slang, Icarus Verilog 13, OpenROAD-flow-scripts under `$FLOW_HOME`, Python 3 with the packages in python/requirements.txt, and the sign-off command `signoff`. `signoff` is the project's sign-off tool. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in signoff/pending.

On a fresh machine, this command installs the Python packages, synthesises the phase generator and runs the whole filter at the typical corner, printing its passband gain against the ideal:

    make response

This command installs the Python packages, runs the Python tests, synthesises the logic, runs `signoff run` on signoff/channel_filter.toml and prints the pending list. Continuous integration (.ci/run) calls it after checking the tools.

    make check

The phase generator can also run in Icarus through ngspice's d_cosim. A 5 us whole-filter record at typical then took 43 CPU seconds per simulated microsecond against 100 with the logic on transistors at a 0.5 ns step (response_short_cosim and response_short benches, one machine, same load), and its held outputs differed by 0.26 mV at most. A deck includes cells/phase_gen_cosim.spice in place of build/logic/phase_gen.spice and needs no other change. `make logic` compiles the gate netlist for it and writes one SDF file for each corner into build/logic/cosim. The delay scales in rtl/cosim_corners.txt and the edge times and currents in the cell file come from the logic_alone bench on transistors, and the logic_cosim bench checks them.

## 5 Repository

| folder | content |
|---|---|
| cells/ | SPICE subcircuits, one block a file; fir_cell1 to fir_cell4, den_cell and summer are generated by python/chfilter/netlist.py |
| rtl/ | phase generator and its synthesis script |
| python/chfilter/ | ideal response, sizing, netlist generator, tone reading, noise estimate, trim procedure |
| benches/ | ngspice decks and the scripts that read them |
| tests/ | Python tests, logic testbenches, planted faults |
| flow/ | OpenROAD flow set-up of the phase generator |
| signoff/ | sign-off configuration, locked limits and the pending list |
| doc/ | design review and design failures |
