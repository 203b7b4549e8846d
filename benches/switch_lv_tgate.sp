* switch_lv_tgate.sp - sg13_lv transmission gate figures per um
*******************************************************************************

.include $ROOT/benches/chip_pins.inc

.param wsw   = 10u
.param lsw   = 0.13u
.param hold  = 1p
.param vsig  = 0.6
.param dv    = 5m
.csparam wsw_c  = {wsw}
.csparam hold_c = {hold}
.csparam vdd_c  = {vdd}
.csparam dv_c   = {dv}
.options method=gear reltol=1e-4

* Both devices are wsw wide, figures are per um of that width.
.subckt tgate a b gn gp vdd
xn  a gn b 0   sg13_lv_nmos w={wsw} l={lsw} ng=2 as={wsw*0.34u} ad={wsw*0.19u} ps={2*wsw+1.36u} pd={wsw+0.76u}
xp  a gp b vdd sg13_lv_pmos w={wsw} l={lsw} ng=2 as={wsw*0.34u} ad={wsw*0.19u} ps={2*wsw+1.36u} pd={wsw+0.76u}
.ends

.subckt tgate_nodrain a b gn gp vdd
xn  a gn b 0   sg13_lv_nmos w={wsw} l={lsw} ng=2 as={wsw*0.34u} ad=1e-24 ps={2*wsw+1.36u} pd=1e-12
xp  a gp b vdd sg13_lv_pmos w={wsw} l={lsw} ng=2 as={wsw*0.34u} ad=1e-24 ps={2*wsw+1.36u} pd=1e-12
.ends

vdd   vdds 0   {vdd}
xsd   vdds vdd chip_supply

* ------------------------------------------------------------------------------
* On-resistance at five signal levels
* ------------------------------------------------------------------------------
vs1   s1  0 0.2
vd1   d1  0 {0.2+dv}
vs2   s2  0 0.4
vd2   d2  0 {0.4+dv}
vs3   s3  0 0.6
vd3   d3  0 {0.6+dv}
vs4   s4  0 0.8
vd4   d4  0 {0.8+dv}
vs5   s5  0 0.9
vd5   d5  0 {0.9+dv}
xon1  d1 s1 vdd 0 vdd tgate
xon2  d2 s2 vdd 0 vdd tgate
xon3  d3 s3 vdd 0 vdd tgate
xon4  d4 s4 vdd 0 vdd tgate
xon5  d5 s5 vdd 0 vdd tgate

* ------------------------------------------------------------------------------
* Gate capacitance when on, drain capacitance when off
* ------------------------------------------------------------------------------
vgcn  gcn 0 dc {vdd} ac 1
vgcp  gcp 0 dc 0 ac 1
vsc   sc  0 {vsig}
xgc   sc sc gcn gcp vdd tgate

vdc   dc  0 dc {vsig} ac 1
vdn   dn  0 dc {vsig} ac 1
xdc   dc sc 0 vdd vdd tgate
xdn   dn sc 0 vdd vdd tgate_nodrain

* ------------------------------------------------------------------------------
* Off leakage with 0.6 V across
* ------------------------------------------------------------------------------
vdl0  dl0 0 0.6
vdl3  dl3 0 0.9
vsl3  sl3 0 0.3
xlk0  dl0 0   0 vdd vdd tgate
xlk3  dl3 sl3 0 vdd vdd tgate

* ------------------------------------------------------------------------------
* Charge injection into a hold capacitor
* ------------------------------------------------------------------------------
vgqn  gqn0 0 pwl(0 {vdd} 20n {vdd} 20.5n 0)
vgqp  gqp0 0 pwl(0 0 20n 0 20.5n {vdd})
rgqn  gqn0 gqn 10
rgqp  gqp0 gqp 10
vsq   sq  0 {vsig}
xinj  hq sq gqn gqp vdd tgate
chq   hq 0 {hold}

.control
set num_threads=1
optran 1 1 1 0 0 0
save i(vd1) i(vd2) i(vd3) i(vd4) i(vd5) i(vgcn) i(vgcp) i(vdc) i(vdn) i(vdl0) i(vdl3) v(vdd) v(sc) v(hq)
op
let op_bad = (abs(v(vdd)-vdd_c) gt 1m) + (abs(v(sc)-0.6) gt 1m) + (i(vd3) gt 0)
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
let cgate_per_um = (abs(imag(i(vgcn)))+abs(imag(i(vgcp))))/(2*pi*1e6)/wum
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
