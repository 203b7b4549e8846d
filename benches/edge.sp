Channel filter passband-edge gain at trim code 8
*-----------------------------------------------------------------------------
* edge.sp  passband-edge tone at the mid trim code
*-----------------------------------------------------------------------------

.param fin     = 800k
.param ampdiff = 0.2
.param tonset  = 1u

.include $ROOT/benches/filter_tone.inc

* KLU with the trapezoidal rule runs the whole filter 1.7 times faster than
* gear with the sparse solver, with the same held outputs.
* The edge figure is taken where the option ladder converged (make ladder,
* doc/design_failures.rst Section 50): a 1 ns step limit and chgtol 1e-14.
* With a 5 ns limit and chgtol 1e-13 it read 0.038 dB higher at typical and
* 0.23 dB lower at slow_hot; with a 0.5 ns limit and reltol 1e-4 as well it
* moved by 0.002 and 0.013 dB.
.options klu xmu=0.45 chgtol=1e-14
.control
set wr_singlescale
save v(loadp) v(loadn) v(sample) v(ready) i(vdd) i(vddh)
tran 1n 9.95u 0 1n uic
wrdata edge.dat v(sample) v(ready) v(loadp) v(loadn) i(vdd) i(vddh)
shell python3 $ROOT/benches/run_cpu.py
.endc
.end
