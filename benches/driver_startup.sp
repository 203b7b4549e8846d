* driver_startup.sp - phase_driver output under supply ramps
*******************************************************************************

.include $ROOT/benches/chip_pins.inc

.param cload = 0.3p
.param tramp = 1u
.csparam vddh_c = {vddh}
.options method=gear reltol=1e-4

* ------------------------------------------------------------------------------
* Core rail first, then vddh
* ------------------------------------------------------------------------------
vvdda   vddas  0     pwl(0 0 0.1u 0 {0.1u+tramp} {vdd})
xsa     vddas  vdda  chip_supply
vvddha  vddhas 0     pwl(0 0 2u 0 {2u+tramp} {vddh})
xsha    vddhas vddha chip_supply
xpal    0      inal  chip_static
xpah    vdda   inah  chip_static
xalow   inal outal vdda vddha 0 phase_driver k=1
xahigh  inah outah vdda vddha 0 phase_driver k=1
cal     outal 0 {cload}
cah     outah 0 {cload}

* ------------------------------------------------------------------------------
* vddh first, then the core rail
* ------------------------------------------------------------------------------
vvddb   vddbs  0     pwl(0 0 2u 0 {2u+tramp} {vdd})
xsb     vddbs  vddb  chip_supply
vvddhb  vddhbs 0     pwl(0 0 0.1u 0 {0.1u+tramp} {vddh})
xshb    vddhbs vddhb chip_supply
xpbl    0      inbl  chip_static
xpbh    vddb   inbh  chip_static
xblow   inbl outbl vddb vddhb 0 phase_driver k=1
xbhigh  inbh outbh vddb vddhb 0 phase_driver k=1
cbl     outbl 0 {cload}
cbh     outbh 0 {cload}

.control
set num_threads=1
save v(outal) v(outah) v(outbl) v(outbh)
tran 2n 4u uic
foreach name va_low va_high vb_low vb_high vb_low_peak
  let $name = -1
end
meas tran va_low  find v(outal) at=4u
meas tran va_high find v(outah) at=4u
meas tran vb_low  find v(outbl) at=4u
meas tran vb_high find v(outbh) at=4u
meas tran vb_low_peak max v(outbl) from=0 to=2u
if va_low eq -1
  echo meas_failed = 1
  quit 1
end
let startup_failures = (va_low gt 0.1*vddh_c) + (vb_low gt 0.1*vddh_c) + (va_high lt 0.9*vddh_c) + (vb_high lt 0.9*vddh_c)
print va_low va_high vb_low vb_high vb_low_peak startup_failures
quit 0
.endc
.end
