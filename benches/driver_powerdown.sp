* driver_powerdown.sp - phase_driver static rail current
*******************************************************************************

.include $ROOT/benches/chip_pins.inc

.param cload = 0.3p
.options method=gear reltol=1e-4

* ------------------------------------------------------------------------------
* Supplies, one pair per static state
* ------------------------------------------------------------------------------
vvddl   vddls  0     {vdd}
xsl     vddls  vddl  chip_supply
vvddhl  vddhls 0     {vddh}
xshl    vddhls vddhl chip_supply
vvddh   vddhhs 0     {vdd}
xsh     vddhhs vddhh chip_supply
vvddhh  vddhgs 0     {vddh}
xshh    vddhgs vddhg chip_supply
vinl    inls   0     0
xinl    inls   inl   chip_static
vinh    inhs   0     {vdd}
xinh    inhs   inh   chip_static

xlow   inl outl vddl vddhl 0 phase_driver k=1
cll    outl 0 {cload}
xhigh  inh outh vddhh vddhg 0 phase_driver k=1
clh    outh 0 {cload}

.control
set num_threads=1
save v(outl) v(outh) i(vvddl) i(vvddhl) i(vvddh) i(vvddhh)
tran 1n 2u
foreach name ivdd_low ivddh_low ivdd_high ivddh_high vout_low vout_high
  let $name = -1
end
meas tran ivdd_low   avg i(vvddl)  from=1u to=2u
meas tran ivddh_low  avg i(vvddhl) from=1u to=2u
meas tran ivdd_high  avg i(vvddh)  from=1u to=2u
meas tran ivddh_high avg i(vvddhh) from=1u to=2u
meas tran vout_low   find v(outl) at=2u
meas tran vout_high  find v(outh) at=2u
if vout_low eq -1
  echo meas_failed = 1
  quit 1
end
let ileak_vdd_in_low   = abs(ivdd_low)
let ileak_vddh_in_low  = abs(ivddh_low)
let ileak_vdd_in_high  = abs(ivdd_high)
let ileak_vddh_in_high = abs(ivddh_high)
print ileak_vdd_in_low ileak_vddh_in_low ileak_vdd_in_high ileak_vddh_in_high
print vout_low vout_high
quit 0
.endc
.end
