* switch_trim_bank.sp - trim_bank capacitance against code
*******************************************************************************

.include $ROOT/benches/chip_pins.inc

.param c21   = 1p
.param vcm   = 0.6
.csparam c21_c  = {c21}
.options method=gear reltol=1e-4

* ------------------------------------------------------------------------------
* Four banks at codes 0, 1, 8 and 15
* ------------------------------------------------------------------------------
* Each bank gets its own sources so that its a and b currents are read alone.
vgh   ghs 0 {vddh}
xgh   ghs gh  chip_static
va0   a0  0 dc {vcm} ac 1
va1   a1  0 dc {vcm} ac 1
va8   a8  0 dc {vcm} ac 1
va15  a15 0 dc {vcm} ac 1
vb0   b0  0 {vcm}
vb1   b1  0 {vcm}
vb8   b8  0 {vcm}
vb15  b15 0 {vcm}
xt0   a0  b0  0  0  0  0  0 trim_bank c21={c21}
xt1   a1  b1  gh 0  0  0  0 trim_bank c21={c21}
xt8   a8  b8  0  0  0  gh 0 trim_bank c21={c21}
xt15  a15 b15 gh gh gh gh 0 trim_bank c21={c21}

* ------------------------------------------------------------------------------
* Settling of the largest bit
* ------------------------------------------------------------------------------
* A 0.3 V step on a with b held, code 8; the b current tail gives the time constant.
vas   as0 0 pwl(0 {vcm} 10n {vcm} 10.01n {vcm+0.3})
ras   as0 as 1
vbs   bs  0 {vcm+0.3}
xgs   ghs gs  chip_static
xts   as  bs  0  0  0  gs 0 trim_bank c21={c21}

.control
set num_threads=1
optran 1 1 1 0 0 0
save i(va0) i(va1) i(va8) i(va15) i(vb0) i(vb1) i(vb8) i(vb15) v(b8) v(gh) i(vbs)
op
if (abs(v(b8)-0.6) gt 1m) | (v(gh) lt 2.9)
  echo op_failed = 1
  quit 1
end
ac lin 1 1meg 1meg
let w = 2*pi*1e6
let lsb = 0.08*c21_c/15
let cab_0  = abs(imag(i(vb0)))/w
let cab_1  = abs(imag(i(vb1)))/w
let cab_8  = abs(imag(i(vb8)))/w
let cab_15 = abs(imag(i(vb15)))/w
let ca_gnd_0  = abs(imag(i(va0)))/w - cab_0
let ca_gnd_15 = abs(imag(i(va15)))/w - cab_15
let code0_in_lsb = cab_0/lsb
let step_1_in_lsb = (cab_1-cab_0)/lsb
let step_8_in_lsb = (cab_8-cab_0)/lsb/8
let step_15_in_lsb = (cab_15-cab_0)/lsb/15
* The fixed 0.96 c21 is taken to follow the capacitor corner as the bank's units do.
let cfix = 0.96*c21_c*(cab_15-cab_0)/(15*lsb)
let trim_pct_0  = 100*((cfix+cab_0)/(cfix/0.96)-1)
let trim_pct_8  = 100*((cfix+cab_8)/(cfix/0.96)-1)
let trim_pct_15 = 100*((cfix+cab_15)/(cfix/0.96)-1)
print cab_0 cab_1 cab_8 cab_15 ca_gnd_0 ca_gnd_15
print code0_in_lsb step_1_in_lsb step_8_in_lsb step_15_in_lsb
print trim_pct_0 trim_pct_8 trim_pct_15

tran 1p 12n
let tau_8 = -1
let ib = abs(i(vbs))
meas tran ipk max ib from=10n to=12n
let ipk_e = ipk/exp(1)
* The peak time comes from max_at. A when condition gets ipk rounded to seven
* digits, which can lie above every point of the record.
meas tran t_pk max_at ib from=10n to=12n
meas tran t_e when ib=ipk_e fall=last from=10n to=12n
let tau_8 = t_e - t_pk
print tau_8
quit 0
.endc
.end
