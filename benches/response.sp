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
* chgtol and the 5 ns step limit cut a 3 us record by 31 % and moved the
* passband figure at typical by 0.002 dB; the charge of the big capacitors is
* still held by reltol.
.options klu xmu=0.45 chgtol=1e-13
.control
set wr_singlescale
save v(loadp) v(loadn) v(sample) v(ready) i(vdd) i(vddh)
tran 2n 9.95u 0 5n uic
wrdata response.dat v(sample) v(ready) v(loadp) v(loadn) i(vdd) i(vddh)
shell python3 $ROOT/benches/run_cpu.py
.endc
.end
