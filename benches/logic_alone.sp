Phase generator logic alone
*-----------------------------------------------------------------------------
* logic_alone.sp  phase timing and core current of the gate netlist
*-----------------------------------------------------------------------------

.include $ROOT/build/logic/phase_gen.spice

.param tstepmax = 0.5n

* supplies, ramped because the run starts from zero charge
* The phase drivers take their core rail from vload, so i(vdd) is the
* logic's own current, the charge of its output loads included.
Vdd   vdd   0 pwl(0 0 50n {vdd})
Vload vload 0 pwl(0 0 50n {vdd})
Vddh  vddh  0 pwl(0 0 50n {vddh})

* 16 MHz clock and enable through 100 ohm, en dropped at 2.6 us
Vclk clks 0 pulse(0 {vdd} 82.5n 0.5n 0.5n 30.75n 62.5n)
Rclk clks clk 100
Ven  ens  0 pwl(0 0 100n 0 100.5n {vdd} 2.6u {vdd} 2.6005u 0)
Ren  ens  en 100

XL clk en ph1 ph2 ph3 ph4 cmrst bias_en ready sample vdd 0 phase_gen

* phase line loads as in channel_filter and den_cell
XD1  ph1   h1  vload vddh 0 phase_driver k=6
XD2  ph2   h2  vload vddh 0 phase_driver k=4
XD3  ph3   h3  vload vddh 0 phase_driver k=4
XD4  ph4   h4  vload vddh 0 phase_driver k=3
XDR  cmrst hr  vload vddh 0 phase_driver k=2
XP1  ph1   hp1 vload vddh 0 phase_driver k=1
XP2  ph2   hp2 vload vddh 0 phase_driver k=1
XP3  ph3   hp3 vload vddh 0 phase_driver k=1
XP4  ph4   hp4 vload vddh 0 phase_driver k=1
XPR  cmrst hpr vload vddh 0 phase_driver k=1

* bias_en gates in bias_gen and the six OTAs, about 40 fF with wiring
Cbias bias_en 0 40f

* sample and ready leave the filter unloaded in the whole-filter benches

* Gear, because the damped trapezoidal rule stalled on an inner node of the
* logic at slow_cold.
.options klu method=gear
.tran 0.1n 3.2u 0 {tstepmax} uic
.control
set wr_singlescale
save v(clk) v(en) v(ph1) v(ph2) v(ph3) v(ph4) v(sample) v(ready) i(vdd)
run
wrdata logic_alone.dat v(clk) v(en) v(ph1) v(ph2) v(ph3) v(ph4) v(sample) v(ready) i(vdd)
.endc
.end
