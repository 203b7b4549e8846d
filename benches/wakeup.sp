Channel filter wake-up from enable
*-----------------------------------------------------------------------------
* wakeup.sp  en stepped just after and just before a clock edge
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

* enable step, set by benches/variants.py for each run
.param tenable = 271n

* supplies, ramped because the run starts from zero charge
Vdd  vdds  0 pwl(0 0 50n {vdd})
Vddh vddhs 0 pwl(0 0 50n {vddh})
XSD  vdds  vdd  chip_supply
XSH  vddhs vddh chip_supply

* 16 MHz clock and enable through their pins, rising clock edges at 82.5 ns
* + k 62.5 ns
Vclk clks 0 pulse(0 {vdd} 82.5n 0.5n 0.5n 30.75n 62.5n)
XPC  clks clk chip_pin
Ven  ens  0 pwl(0 0 {tenable} 0 {tenable+0.5n} {vdd})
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

* reference current from a PMOS mirror on its own vdd feed
Vmir vmir 0 pwl(0 0 50n {vdd})
XREF irefm vmir iref_mirror
Viref irefm iref 0

* inputs at common mode through 1 kohm, following the core rail up
Bcm  cm 0 V = 0.6 * min(1, max(0, v(vdd)) / {vdd})
Rsp  cm inp 1k
Rsn  cm inn 1k

XF inp inn outp outn clk en trim0 trim1 trim2 trim3 ready sample iref vdd vddh 0 channel_filter

* chgtol stays at its default here, because 1e-13 left a 3 mV wander on the
* common modes that these benches read.
.options klu xmu=0.45
.control
set wr_singlescale
save v(xf.ph1) v(xf.ph2) v(xf.ph3) v(xf.ph4) v(outp) v(outn) v(xf.dp) v(xf.dn) v(iref) i(vdd) i(vddh) i(vmir)
tran 2n 2.6u uic
wrdata wake.dat v(xf.ph1) v(xf.ph2) v(xf.ph3) v(xf.ph4) v(outp) v(outn) v(xf.dp) v(xf.dn) v(iref) i(vdd) i(vddh) i(vmir)
shell python3 $ROOT/benches/run_cpu.py
.endc
.end
