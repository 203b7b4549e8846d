*-----------------------------------------------------------------------------
* filter_tone.inc  whole filter driven by a tone, loaded by its next stage
*-----------------------------------------------------------------------------

* hierarchy above the leaf cells
.include $ROOT/cells/phase_gen_cosim.spice
.include $ROOT/cells/fir_cell1.spice
.include $ROOT/cells/fir_cell2.spice
.include $ROOT/cells/fir_cell3.spice
.include $ROOT/cells/fir_cell4.spice
.include $ROOT/cells/summer.spice
.include $ROOT/cells/channel_filter.spice
.include $ROOT/benches/chip_pins.inc

* Integration options of every tone bench. KLU with the trapezoidal rule runs
* the whole filter 1.7 times faster than gear with the sparse solver, with the
* same held outputs. The step limit and chgtol are where the edge figure
* converged on the option ladder (make ladder, doc/design_failures.rst
* Section 50): a 1 ns limit, set on each deck's tran line, and chgtol 1e-14.
* With a 5 ns limit and chgtol 1e-13 the edge read 0.038 dB higher at typical
* and 0.23 dB lower at slow_hot (0.002 and 0.013 dB from a 0.5 ns limit with
* reltol 1e-4), and the response deck stopped with "timestep too small" 39 ns
* into the supply ramp at slow_cold.
.options klu xmu=0.45 chgtol=1e-14

.param vcmin  = 0.6
.param tstart = 0.75u

* supplies, ramped because the run starts from zero charge
Vdd  vdds  0 pwl(0 0 50n {vdd})
Vddh vddhs 0 pwl(0 0 50n {vddh})
XSD  vdds  vdd  chip_supply
XSH  vddhs vddh chip_supply

* 16 MHz clock and enable through their pins
Vclk clks 0 pulse(0 {vdd} 82.5n 0.5n 0.5n 30.75n 62.5n)
XPC  clks clk chip_pin
Ven  ens  0 pwl(0 0 100n 0 100.5n {vdd})
XPE  ens  en  chip_pin

* trim code 8, each bit rising with the core rail
Vt0 trims0 0 0
Vt1 trims1 0 0
Vt2 trims2 0 0
Vt3 trims3 0 pwl(0 0 50n {vdd})
XT0 trims0 trim0 chip_static
XT1 trims1 trim1 chip_static
XT2 trims2 trim2 chip_static
XT3 trims3 trim3 chip_static

XREF iref vdd iref_mirror

* differential tone with a raised-cosine onset, 1 kohm per side
* The input common mode follows the core rail up, as the previous stage's
* would. Held at 0.6 V from time zero, it forward-biased the input
* switches' junctions on the unpowered rail and stalled the time step.
Bsp srcp 0 V = vcmin * min(1, max(0, v(vdd)) / {vdd}) + 0.25*ampdiff*sin(6.283185307*fin*(time-tstart))*(time < tstart ? 0 : (time < tstart+tonset ? (1-cos(3.14159265*(time-tstart)/tonset)) : 2))
Bsn srcn 0 V = vcmin * min(1, max(0, v(vdd)) / {vdd}) - 0.25*ampdiff*sin(6.283185307*fin*(time-tstart))*(time < tstart ? 0 : (time < tstart+tonset ? (1-cos(3.14159265*(time-tstart)/tonset)) : 2))
Rsp srcp inp 1k
Rsn srcn inn 1k

XF inp inn outp outn clk en trim0 trim1 trim2 trim3 ready sample iref vdd vddh 0 channel_filter

XLP outp sample loadp vdd next_stage
XLN outn sample loadn vdd next_stage
