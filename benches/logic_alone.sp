Phase generator logic alone
*-----------------------------------------------------------------------------
* logic_alone.sp  phase timing and core current of the gate netlist
*-----------------------------------------------------------------------------

.include $ROOT/build/logic/phase_gen.spice
.include $ROOT/benches/chip_pins.inc

.param tstepmax = 0.5n

* supplies, ramped because the run starts from zero charge
* The loads and the rail sense take their core rail from vload, so i(vdd)
* is the logic's own current, the charge of its output loads included.
Vdd   vdd   0 pwl(0 0 50n {vdd})
Vload vload 0 pwl(0 0 50n {vdd})
Vddh  vddh  0 pwl(0 0 50n {vddh})

* 16 MHz clock and enable through their pins, en dropped at 2.6 us
Vclk clks 0 pulse(0 {vdd} 82.5n 0.5n 0.5n 30.75n 62.5n)
XPC  clks clk chip_pin
Ven  ens  0 pwl(0 0 100n 0 100.5n {vdd} 2.6u {vdd} 2.6005u 0)
XPE  ens  en  chip_pin

* en reaches the logic through the driver-rail sense, as in channel_filter
XK en vddh en_core vload 0 supply_ok

XL clk en_core ph1 ph2 ph3 ph4 cmrst bias_en ready sample vdd 0 phase_gen

* phase lines, cmrst and bias_en loaded as in channel_filter
.include $ROOT/benches/phase_loads.inc

* sample and ready leave the filter unloaded in the whole-filter benches

* The damped trapezoidal rule of the whole-filter benches. With the pin loads
* gear stalled at slow_cold on the clock pin as bias_en first rose.
.options klu xmu=0.45
.tran 0.1n 3.2u 0 {tstepmax} uic
.control
set wr_singlescale
save v(clk) v(en) v(ph1) v(ph2) v(ph3) v(ph4) v(sample) v(ready) i(vdd)
run
wrdata logic_alone.dat v(clk) v(en) v(ph1) v(ph2) v(ph3) v(ph4) v(sample) v(ready) i(vdd)
.endc
.end
