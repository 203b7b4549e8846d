Channel filter passband-edge gain at trim code 8
*-----------------------------------------------------------------------------
* edge.sp  passband-edge tone at the mid trim code
*-----------------------------------------------------------------------------

.param fin     = 800k
.param ampdiff = 0.2
.param tonset  = 1u

.include $ROOT/benches/filter_tone.inc

* Integration options: benches/filter_tone.inc.
.control
set wr_singlescale
save v(loadp) v(loadn) v(sample) v(ready) i(vdd) i(vddh)
tran 1n 9.95u 0 1n uic
wrdata edge.dat v(sample) v(ready) v(loadp) v(loadn) i(vdd) i(vddh)
shell python3 $ROOT/benches/run_cpu.py
.endc
.end
