Channel filter short record, co-simulated logic
*-----------------------------------------------------------------------------
* response_short_cosim.sp  5 us of the response bench, logic through d_cosim
*-----------------------------------------------------------------------------

* hierarchy above the leaf cells
.include $ROOT/cells/phase_gen_cosim.spice
.include $ROOT/cells/fir_cell1.spice
.include $ROOT/cells/fir_cell2.spice
.include $ROOT/cells/fir_cell3.spice
.include $ROOT/cells/fir_cell4.spice
.include $ROOT/cells/summer.spice
.include $ROOT/cells/channel_filter.spice

* tone and record timing
.param fin     = 200k
.param ampdiff = 0.2
.param vcmin   = 0.6
.param tstart  = 0.75u
.param tonset  = 2u

* supplies, ramped because the run starts from zero charge
Vdd  vdd  0 pwl(0 0 50n {vdd})
Vddh vddh 0 pwl(0 0 50n {vddh})

* 16 MHz clock and enable through 100 ohm
Vclk clks 0 pulse(0 {vdd} 82.5n 0.5n 0.5n 30.75n 62.5n)
Rclk clks clk 100
Ven  ens  0 pwl(0 0 100n 0 100.5n {vdd})
Ren  ens  en 100

* trim code 8
Vt0 trim0 0 0
Vt1 trim1 0 0
Vt2 trim2 0 0
Vt3 trim3 0 {vdd}

* reference current from a PMOS mirror on vdd
Iref mref 0 10u
XMR1 mref mref vdd vdd sg13_lv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMR2 iref mref vdd vdd sg13_lv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* differential tone with a raised-cosine onset, 1 kohm per side
Bsp srcp 0 V = vcmin + 0.25*ampdiff*sin(6.283185307*fin*(time-tstart))*(time < tstart ? 0 : (time < tstart+tonset ? (1-cos(3.14159265*(time-tstart)/tonset)) : 2))
Bsn srcn 0 V = vcmin - 0.25*ampdiff*sin(6.283185307*fin*(time-tstart))*(time < tstart ? 0 : (time < tstart+tonset ? (1-cos(3.14159265*(time-tstart)/tonset)) : 2))
Rsp srcp inp 1k
Rsn srcn inn 1k

XF inp inn outp outn clk en trim0 trim1 trim2 trim3 ready sample iref vdd vddh 0 channel_filter

* next stage, 1 pF per side taken on the sample strobe
* A smooth 200 ohm conductance stands in for its switch, because the
* hysteresis of an ideal switch stalls the time step on slow strobe edges.
Bslp outp loadp I = (v(outp) - v(loadp)) * 5m / (1 + exp(-40 * (v(sample) - vdd / 2)))
Bsln outn loadn I = (v(outn) - v(loadn)) * 5m / (1 + exp(-40 * (v(sample) - vdd / 2)))
Clp loadp 0 1p
Cln loadn 0 1p

* KLU with the trapezoidal rule runs the whole filter 1.7 times faster than
* gear with the sparse solver, with the same held outputs. Pure trapezoidal
* stalled on the clock edges at slow_cold, so it is damped slightly.
.options klu xmu=0.45
.control
set wr_singlescale
save v(loadp) v(loadn) v(sample) v(ready) i(vdd) i(vddh)
tran 2n 5u uic
wrdata response_short.dat v(sample) v(ready) v(loadp) v(loadn) i(vdd) i(vddh)
.endc
.end
