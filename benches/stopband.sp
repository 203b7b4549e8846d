Channel filter stopband-edge attenuation
*-----------------------------------------------------------------------------
* stopband.sp  stopband-edge tone through the whole filter
*-----------------------------------------------------------------------------

.param fin     = 1.2meg
.param ampdiff = 0.44
.param tonset  = 1u

.include $ROOT/benches/filter_tone.inc

* Integration options: benches/filter_tone.inc.
.control
set wr_singlescale
save v(loadp) v(loadn) v(sample) v(ready) i(vdd) i(vddh)
tran 1n 16.95u 0 1n uic
wrdata stopband.dat v(sample) v(ready) v(loadp) v(loadn) i(vdd) i(vddh)
shell python3 $ROOT/benches/run_cpu.py
.endc
.end
