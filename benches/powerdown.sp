Channel filter power-down current
*-----------------------------------------------------------------------------
* powerdown.sp  rail and reference currents with en low, clock running
*-----------------------------------------------------------------------------

* hierarchy above the leaf cells
.include $ROOT/build/logic/phase_gen.spice
.include $ROOT/cells/fir_cell1.spice
.include $ROOT/cells/fir_cell2.spice
.include $ROOT/cells/fir_cell3.spice
.include $ROOT/cells/fir_cell4.spice
.include $ROOT/cells/summer.spice
.include $ROOT/cells/channel_filter.spice
.include $ROOT/benches/chip_pins.inc

* supplies, ramped because the run starts from zero charge
Vdd  vdds  0 pwl(0 0 50n {vdd})
Vddh vddhs 0 pwl(0 0 50n {vddh})
XSD  vdds  vdd  chip_supply
XSH  vddhs vddh chip_supply

* 16 MHz clock through its pin, en held low
Vclk clks 0 pulse(0 {vdd} 82.5n 0.5n 0.5n 30.75n 62.5n)
XPC  clks clk chip_pin
XPE  0    en  chip_pin

* trim code 8, each bit rising with the core rail
Vt0 trims0 0 0
Vt1 trims1 0 0
Vt2 trims2 0 0
Vt3 trims3 0 pwl(0 0 50n {vdd})
XT0 trims0 trim0 chip_static
XT1 trims1 trim1 chip_static
XT2 trims2 trim2 chip_static
XT3 trims3 trim3 chip_static

* reference current from a PMOS mirror on its own vdd feed
Vmir vmir 0 pwl(0 0 50n {vdd})
XREF irefm vmir iref_mirror
Viref irefm iref 0

* inputs at common mode through 1 kohm
Vcm  cm 0 0.6
Rsp  cm inp 1k
Rsn  cm inn 1k

XF inp inn outp outn clk en trim0 trim1 trim2 trim3 ready sample iref vdd vddh 0 channel_filter

* The logic runs here as transistors, whose flip-flops slip at fast_hot with
* a step above 0.5 ns.
.options klu xmu=0.45
.control
save i(vdd) i(vddh) i(viref) v(iref) v(ready)
tran 0.5n 2u uic
meas tran ivdd  avg i(vdd)   from=1u to=2u
meas tran ivddh avg i(vddh)  from=1u to=2u
meas tran iiref avg i(viref) from=1u to=2u
meas tran vref_max max v(iref) from=1u to=2u
meas tran vref_min min v(iref) from=1u to=2u
let total = (iiref - ivdd - ivddh) * 1e6
let core = -ivdd * 1e6
let driver = -ivddh * 1e6
let reference = iiref * 1e6
echo "total_ua = $&total"
echo "vdd_ua = $&core"
echo "vddh_ua = $&driver"
echo "iref_ua = $&reference"
echo "iref_pin_max_v = $&vref_max"
echo "iref_pin_min_v = $&vref_min"
shell python3 $ROOT/benches/run_cpu.py
.endc
.end
