Bias generator reference settling, wake-up and power-down
*-----------------------------------------------------------------------------
* bias_refs.sp  switched-capacitor load on vcmi and vcmo, wake, power-down
*-----------------------------------------------------------------------------

.include $ROOT/benches/chip_pins.inc

.param enable = 1
.param tload  = 1.2u
.param tflip  = 2.2u
.param tstop  = 3.2u
.param vsig   = 0.3

* supplies, ramped because the run starts from zero charge
Vdd  vdds  0 pwl(0 0 50n {vdd})
Vmir vmirs 0 pwl(0 0 50n {vdd})
XSD  vdds  vdd  chip_supply
XSM  vmirs vmir chip_supply
Ven  en    0 pwl(0 0 200n 0 200.5n {vdd*enable})

* reference current on its own vdd feed, so that i(vdd) is the generator's
XREF irefm vmir iref_mirror
Viref irefm iref 0

* OTA bias inputs, an NMOS diode each
Vm1 ib1 nb1 0
Vm2 ib2 nb2 0
Vm3 ib3 nb3 0
Vm4 ib4 nb4 0
Vm5 ib5 nb5 0
Vm6 ib6 nb6 0
XD1 nb1 nb1 0 0 sg13_lv_nmos w=2u l=0.5u ng=1 as=0.6p ad=0.6p ps=4u pd=4u
XD2 nb2 nb2 0 0 sg13_lv_nmos w=2u l=0.5u ng=1 as=0.6p ad=0.6p ps=4u pd=4u
XD3 nb3 nb3 0 0 sg13_lv_nmos w=2u l=0.5u ng=1 as=0.6p ad=0.6p ps=4u pd=4u
XD4 nb4 nb4 0 0 sg13_lv_nmos w=2u l=0.5u ng=1 as=0.6p ad=0.6p ps=4u pd=4u
XD5 nb5 nb5 0 0 sg13_lv_nmos w=2u l=0.5u ng=1 as=0.6p ad=0.6p ps=4u pd=4u
XD6 nb6 nb6 0 0 sg13_lv_nmos w=2u l=0.5u ng=1 as=0.6p ad=0.6p ps=4u pd=4u

XB iref en ib1 ib2 ib3 ib4 ib5 ib6 vcmi vcmo vdd 0 bias_gen

* Sampling load. Two plates per reference swap every 62.5 ns between the
* reference and a node vsig away from it, so each phase moves one plate onto
* the reference. The sign of vsig reverses at tflip.
Vphase phase 0 pulse(0 1 {tload} 0.2n 0.2n 62.3n 125n)
Vsign  sign  0 pwl(0 1 {tflip} 1 {tflip+1n} -1)
Vhold  hctl  0 pwl(0 1 {tload-10n} 1 {tload-9n} 0)
Ehi    hini  0 vcmi 0 1
Eho    hino  0 vcmo 0 1
Shi    hini  holdi hctl 0 sclose
Sho    hino  holdo hctl 0 sclose
Chi    holdi 0 1p
Cho    holdo 0 1p
Bofi   sigi  0 v = v(holdi) + {vsig}*v(sign)
Bofo   sigo  0 v = v(holdo) + {vsig}*v(sign)
Cia    pia   0 40p
Cib    pib   0 40p
Coa    poa   0 4p
Cob    pob   0 4p
Sia1   pia vcmi phase 0 sclose
Sia2   pia sigi 0 phase sopen
Sib1   pib vcmi 0 phase sopen
Sib2   pib sigi phase 0 sclose
Soa1   poa vcmo phase 0 sclose
Soa2   poa sigo 0 phase sopen
Sob1   pob vcmo 0 phase sopen
Sob2   pob sigo phase 0 sclose
.model sclose sw vt=0.5 vh=0.05 ron=20 roff=1e12
.model sopen  sw vt=-0.5 vh=0.05 ron=20 roff=1e12

.options method=gear reltol=1e-4
.control
set num_threads=1
save v(vcmi) v(vcmo) v(iref) i(vdd) i(viref) i(vm1) i(vm2) i(vm3) i(vm4) i(vm5) i(vm6)
tran 0.2n 3.2u 0 0.5n

* settled values just before the load starts
meas tran vcmi_v find v(vcmi) at=1.19u
meas tran vcmo_v find v(vcmo) at=1.19u
meas tran ivdd  avg i(vdd)   from=0.9u to=1.19u
meas tran iiref avg i(viref) from=0.9u to=1.19u
let idd = (iiref - ivdd) * 1e6

* worst error at the end of each loaded phase
let worsti = 0
let worsto = 0
let k = 1
while k <= 32
  let tend = 1.2u + k * 62.5n - 0.3n
  meas tran vi find v(vcmi) at=$&tend
  meas tran vo find v(vcmo) at=$&tend
  let ei = abs(vi - vcmi_v) * 1e3
  let eo = abs(vo - vcmo_v) * 1e3
  if ei > worsti
    let worsti = ei
  end
  if eo > worsto
    let worsto = eo
  end
  let k = k + 1
end

* wake: last exit from a 1 % band around the settled value
let wake = 0
let ei = abs(v(vcmi) / vcmi_v - 1)
let eo = abs(v(vcmo) / vcmo_v - 1)
meas tran twi when ei=0.01 fall=last from=0.2u to=1.19u
meas tran two when eo=0.01 fall=last from=0.2u to=1.19u
if twi > wake
  let wake = twi
end
if two > wake
  let wake = two
end
let n = 1
while n <= 6
  meas tran ibf find i(vm$&n) at=1.19u
  let eb = abs(i(vm$&n) / ibf - 1)
  meas tran twb when eb=0.01 fall=last from=0.2u to=1.19u
  if twb > wake
    let wake = twb
  end
  let n = n + 1
end
let wake_ns = (wake - 200n) * 1e9

echo "vcmi_error_mv = $&worsti"
echo "vcmo_error_mv = $&worsto"
echo "vcmi_v = $&vcmi_v"
echo "vcmo_v = $&vcmo_v"
echo "wake_ns = $&wake_ns"
echo "idd_ua = $&idd"

* power-down, en held low
alterparam enable = 0
reset
tran 1n 2u
meas tran ioff avg i(vdd) from=1.5u to=2u
meas tran vpin find v(iref) at=2u
let off = -ioff * 1e9
echo "off_na = $&off"
echo "iref_pin_v = $&vpin"
.endc
.end
