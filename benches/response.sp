Channel filter passband response
*-----------------------------------------------------------------------------
* response.sp  passband tone and rail currents of the whole filter
*-----------------------------------------------------------------------------

.param fin     = 200k
.param ampdiff = 0.2
.param tonset  = 1u

.include $ROOT/benches/filter_tone.inc

* KLU with the trapezoidal rule runs the whole filter 1.7 times faster than
* gear with the sparse solver, with the same held outputs.
.options klu xmu=0.45
.control
set wr_singlescale
save v(loadp) v(loadn) v(sample) v(ready) i(vdd) i(vddh)
tran 2n 9.95u uic
wrdata response.dat v(sample) v(ready) v(loadp) v(loadn) i(vdd) i(vddh)
.endc
.end
