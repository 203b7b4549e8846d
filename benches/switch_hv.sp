* switch_hv.sp - sg13_hv_nmos switch figures per um of width
*******************************************************************************

.include $ROOT/benches/chip_pins.inc

.param wsw   = 10u
.param lsw   = 0.45u
.param hold  = 1p
.param vsig  = 0.6
.param dv    = 5m
.csparam wsw_c  = {wsw}
.csparam hold_c = {hold}
.csparam vddh_c = {vddh}
.csparam dv_c   = {dv}
.options method=gear reltol=1e-4

* ------------------------------------------------------------------------------
* On-resistance at five signal levels
* ------------------------------------------------------------------------------
vgon  gon0 0   {vddh}
xgon  gon0 gon chip_static
vs1   s1   0   0.2
vd1   d1   0   {0.2+dv}
vs2   s2   0   0.4
vd2   d2   0   {0.4+dv}
vs3   s3   0   0.6
vd3   d3   0   {0.6+dv}
vs4   s4   0   0.8
vd4   d4   0   {0.8+dv}
vs5   s5   0   0.9
vd5   d5   0   {0.9+dv}
xon1  d1 gon s1 0 sg13_hv_nmos w={wsw} l={lsw} ng=2 as={wsw*0.34u} ad={wsw*0.19u} ps={2*wsw+1.36u} pd={wsw+0.76u}
xon2  d2 gon s2 0 sg13_hv_nmos w={wsw} l={lsw} ng=2 as={wsw*0.34u} ad={wsw*0.19u} ps={2*wsw+1.36u} pd={wsw+0.76u}
xon3  d3 gon s3 0 sg13_hv_nmos w={wsw} l={lsw} ng=2 as={wsw*0.34u} ad={wsw*0.19u} ps={2*wsw+1.36u} pd={wsw+0.76u}
xon4  d4 gon s4 0 sg13_hv_nmos w={wsw} l={lsw} ng=2 as={wsw*0.34u} ad={wsw*0.19u} ps={2*wsw+1.36u} pd={wsw+0.76u}
xon5  d5 gon s5 0 sg13_hv_nmos w={wsw} l={lsw} ng=2 as={wsw*0.34u} ad={wsw*0.19u} ps={2*wsw+1.36u} pd={wsw+0.76u}

* ------------------------------------------------------------------------------
* Gate capacitance when on, drain capacitance when off
* ------------------------------------------------------------------------------
vgc   gc  0 dc {vddh} ac 1
vsc   sc  0 {vsig}
xgc   sc gc sc 0 sg13_hv_nmos w={wsw} l={lsw} ng=2 as={wsw*0.34u} ad={wsw*0.19u} ps={2*wsw+1.36u} pd={wsw+0.76u}

* The second device has no drain junction, so the difference is the junction alone.
vdc   dc  0 dc {vsig} ac 1
vdn   dn  0 dc {vsig} ac 1
xdc   dc 0 sc 0 sg13_hv_nmos w={wsw} l={lsw} ng=2 as={wsw*0.34u} ad={wsw*0.19u} ps={2*wsw+1.36u} pd={wsw+0.76u}
xdn   dn 0 sc 0 sg13_hv_nmos w={wsw} l={lsw} ng=2 as={wsw*0.34u} ad=1e-24 ps={2*wsw+1.36u} pd=1e-12

* ------------------------------------------------------------------------------
* Off leakage with 0.6 V across
* ------------------------------------------------------------------------------
vdl0  dl0 0 0.6
vdl3  dl3 0 0.9
vsl3  sl3 0 0.3
xlk0  dl0 0 0   0 sg13_hv_nmos w={wsw} l={lsw} ng=2 as={wsw*0.34u} ad={wsw*0.19u} ps={2*wsw+1.36u} pd={wsw+0.76u}
xlk3  dl3 0 sl3 0 sg13_hv_nmos w={wsw} l={lsw} ng=2 as={wsw*0.34u} ad={wsw*0.19u} ps={2*wsw+1.36u} pd={wsw+0.76u}

* ------------------------------------------------------------------------------
* Charge injection into a hold capacitor
* ------------------------------------------------------------------------------
* Gate source is a 0.5 ns ramp through 10 ohm, the source side is held stiff at vsig.
vgq   gq0 0 pwl(0 {vddh} 20n {vddh} 20.5n 0)
rgq   gq0 gq 10
vsq   sq  0 {vsig}
xinj  hq gq sq 0 sg13_hv_nmos w={wsw} l={lsw} ng=2 as={wsw*0.34u} ad={wsw*0.19u} ps={2*wsw+1.36u} pd={wsw+0.76u}
chq   hq 0 {hold}

.control
set num_threads=1
optran 1 1 1 0 0 0
save i(vd1) i(vd2) i(vd3) i(vd4) i(vd5) i(vgc) i(vdc) i(vdn) i(vdl0) i(vdl3) v(gon) v(sc) v(hq)
op
let op_bad = (abs(v(gon)-vddh_c) gt 1m) + (abs(v(sc)-0.6) gt 1m) + (i(vd3) gt 0)
if op_bad gt 0
  echo op_failed = 1
  quit 1
end
let wum = wsw_c*1e6
let ron_w_020 = -dv_c/i(vd1)*wum
let ron_w_040 = -dv_c/i(vd2)*wum
let ron_w_060 = -dv_c/i(vd3)*wum
let ron_w_080 = -dv_c/i(vd4)*wum
let ron_w_090 = -dv_c/i(vd5)*wum
let leak_per_um_0v = abs(i(vdl0))/wum
let leak_per_um_0v3 = abs(i(vdl3))/wum
print ron_w_020 ron_w_040 ron_w_060 ron_w_080 ron_w_090
print leak_per_um_0v leak_per_um_0v3

ac lin 1 1meg 1meg
let wum = wsw_c*1e6
let cgate_per_um = abs(imag(i(vgc)))/(2*pi*1e6)/wum
let cdrain_off_per_um = abs(imag(i(vdc)))/(2*pi*1e6)/wum
let cjunction_per_um = (abs(imag(i(vdc)))-abs(imag(i(vdn))))/(2*pi*1e6)/wum
print cgate_per_um cdrain_off_per_um cjunction_per_um

tran 10p 40n
let wum = wsw_c*1e6
let vhold_on = -99
let vhold_off = -99
meas tran vhold_on  find v(hq) at=19n
meas tran vhold_off find v(hq) at=40n
if (vhold_on eq -99) | (vhold_off eq -99)
  echo meas_failed = 1
  quit 1
end
let qinj_per_um = abs(vhold_off-vhold_on)*hold_c/wum
let qinj_sign = (vhold_off gt vhold_on) - (vhold_off lt vhold_on)
print qinj_per_um qinj_sign
quit 0
.endc
.end
