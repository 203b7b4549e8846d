* driver_timing.sp - phase_driver delays, edges and vddh charge
*******************************************************************************

.include $ROOT/benches/chip_pins.inc

.param cload = 0.3p
.param tper  = 250n
.param thigh = 62.5n
.param tedge = 0.3n
.csparam vdd_c  = {vdd}
.csparam vddh_c = {vddh}
.csparam tper_c = {tper}
.options method=gear reltol=1e-4

* ------------------------------------------------------------------------------
* Supplies and phase source
* ------------------------------------------------------------------------------
vvdd   vdds   0     {vdd}
xsd    vdds   vdd   chip_supply
vvddh  vddhs  0     {vddh}
xsh    vddhs  vddh  chip_supply
vvddh3 vddh3s 0     {vddh}
xsh3   vddh3s vddh3 chip_supply
vin    in0    0     pulse(0 {vdd} 20n {tedge} {tedge} {thigh} {tper})
rin    in0    in    100

* ------------------------------------------------------------------------------
* Drivers under test
* ------------------------------------------------------------------------------
xdrv1  in out1 vdd vddh  0 phase_driver k=1
cl1    out1 0 {cload}
xdrv3  in out3 vdd vddh3 0 phase_driver k=3
cl3    out3 0 {3*cload}

.control
set num_threads=1
save v(in) v(out1) v(out3) i(vvddh) i(vvddh3)
tran 20p 540n

let vih = vdd_c/2
let voh = vddh_c/2
let v10 = 0.1*vddh_c
let v90 = 0.9*vddh_c
foreach name tplh_k1 tphl_k1 rise_k1 fall_k1 tplh_k3 tphl_k3 rise_k3 fall_k3 q_k1 q_k3
  let $name = -1
end

meas tran tplh_k1 trig v(in) val=$&vih rise=2 targ v(out1) val=$&voh rise=2
meas tran tphl_k1 trig v(in) val=$&vih fall=2 targ v(out1) val=$&voh fall=2
meas tran rise_k1 trig v(out1) val=$&v10 rise=2 targ v(out1) val=$&v90 rise=2
meas tran fall_k1 trig v(out1) val=$&v90 fall=2 targ v(out1) val=$&v10 fall=2
meas tran tplh_k3 trig v(in) val=$&vih rise=2 targ v(out3) val=$&voh rise=2
meas tran tphl_k3 trig v(in) val=$&vih fall=2 targ v(out3) val=$&voh fall=2
meas tran rise_k3 trig v(out3) val=$&v10 rise=2 targ v(out3) val=$&v90 rise=2
meas tran fall_k3 trig v(out3) val=$&v90 fall=2 targ v(out3) val=$&v10 fall=2

* One full period, starting 10 ns before the second rising edge.
meas tran q_k1 integ i(vvddh)  from=260n to=510n
meas tran q_k3 integ i(vvddh3) from=260n to=510n
let bad = 0
foreach name tplh_k1 tphl_k1 rise_k1 fall_k1 tplh_k3 tphl_k3 rise_k3 fall_k3
  if $name le 0
    let bad = bad + 1
  end
end
if bad gt 0
  echo meas_failed = $&bad
  quit 1
end
let qvddh_k1 = abs(q_k1)
let qvddh_k3 = abs(q_k3)
let skew_k1 = tplh_k1 - tphl_k1
let skew_k3 = tplh_k3 - tphl_k3
let ivddh_4mhz_k1 = qvddh_k1/tper_c
print tplh_k1 tphl_k1 skew_k1 rise_k1 fall_k1 qvddh_k1 ivddh_4mhz_k1
print tplh_k3 tphl_k3 skew_k3 rise_k3 fall_k3 qvddh_k3
quit 0
.endc
.end
