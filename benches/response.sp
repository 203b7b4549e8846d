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
* The options are those where the edge figure converged on the option ladder
* (make ladder, doc/design_failures.rst Section 50): a 1 ns step limit and
* chgtol 1e-14. With a 5 ns limit and chgtol 1e-13 this bench stopped with
* "timestep too small" 39 ns into the supply ramp at slow_cold.
.options klu xmu=0.45 chgtol=1e-14
.control
set wr_singlescale
save v(loadp) v(loadn) v(sample) v(ready) i(vdd) i(vddh)
tran 1n 9.95u 0 1n uic
wrdata response.dat v(sample) v(ready) v(loadp) v(loadn) i(vdd) i(vddh)
shell python3 $ROOT/benches/run_cpu.py
.endc
.end
