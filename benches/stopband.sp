Channel filter stopband-edge attenuation
*-----------------------------------------------------------------------------
* stopband.sp  stopband-edge tone through the whole filter
*-----------------------------------------------------------------------------

.param fin     = 1.2meg
.param ampdiff = 0.6
.param tonset  = 2u

.include $ROOT/benches/filter_tone.inc

* KLU with the trapezoidal rule runs the whole filter 1.7 times faster than
* gear with the sparse solver, with the same held outputs.
.options klu xmu=0.45
.control
set wr_singlescale
save v(loadp) v(loadn) v(sample) v(ready) i(vdd) i(vddh)
tran 2n 25.95u uic
wrdata stopband.dat v(sample) v(ready) v(loadp) v(loadn) i(vdd) i(vddh)
.endc
.end
