Channel filter start-up with the supplies ramped in each order
*-----------------------------------------------------------------------------
* startup.sp  supply ramp orders, with en following vdd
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

* ramp starts, set by benches/variants.py for each run
.param tcore   = 0.1u
.param tdriver = 0.6u
.param tramp   = 0.2u

* supplies
Vdd  vdds  0 pwl(0 0 {tcore} 0 {tcore+tramp} {vdd})
Vddh vddhs 0 pwl(0 0 {tdriver} 0 {tdriver+tramp} {vddh})
XSD  vdds  vdd  chip_supply
XSH  vddhs vddh chip_supply

* clock and enable follow the core rail, each through its pin
Vclk clk0 0 pulse(0 1 20n 0.5n 0.5n 30.75n 62.5n)
Bclk clks 0 V = v(clk0) * v(vdd)
XPC  clks clk chip_pin
XPE  vdd  en  chip_pin

* trim code 8 from the core rail
Vt0 trims0 0 0
Vt1 trims1 0 0
Vt2 trims2 0 0
Et3 trims3 0 vdd 0 1
XT0 trims0 trim0 chip_static
XT1 trims1 trim1 chip_static
XT2 trims2 trim2 chip_static
XT3 trims3 trim3 chip_static

* reference current from a PMOS mirror on the core rail
XREF iref vdd iref_mirror

* inputs at common mode through 1 kohm, following the core rail up
Bcm  cm 0 V = 0.6 * min(1, max(0, v(vdd)) / {vdd})
Rsp  cm inp 1k
Rsn  cm inn 1k

XF inp inn outp outn clk en trim0 trim1 trim2 trim3 ready sample iref vdd vddh 0 channel_filter

* chgtol stays at its default here, because 1e-13 left a 3 mV wander on the
* common modes that these benches read. The step is held to 1 ns: at the
* 2 ns of the output step the start-up at slow_cold stopped with 'timestep
* too small' at 1.09 us.
.options klu xmu=0.45
.control
save v(ready) v(outp) v(outn) v(xf.dp) v(xf.dn) v(xf.vcmo) i(vdd) i(vddh)
tran 2n 3u 0 1n uic
meas tran ready_v  avg v(ready)                  from=2.75u to=3u
let outcm = (v(outp)+v(outn))/2
let dencm = (v(xf.dp)+v(xf.dn))/2
meas tran out_cm   avg outcm                     from=2.75u to=3u
meas tran den_cm   avg dencm                     from=2.75u to=3u
meas tran vcmo_v   avg v(xf.vcmo)                from=2.75u to=3u
meas tran core_i   avg i(vdd)                    from=2.75u to=3u
meas tran driver_i avg i(vddh)                   from=2.75u to=3u
echo "$&ready_v $&out_cm $&den_cm $&vcmo_v $&core_i $&driver_i" > startup_run.txt

shell python3 $ROOT/benches/run_cpu.py
.endc
.end
