* ==============================================================================
* ota_powerdown.sp : OTA supply current with en low
* ==============================================================================

.include $ROOT/benches/chip_pins.inc

.param k = 2.15

* ------------------------------------------------------------------------------
* Supplies and power-down levels
* ------------------------------------------------------------------------------
* In power-down the bias generator pulls vcmi, vcmo and ibias to ground and
* every phase line is low.
vdd   vdds  0     pwl(0 0 50n {vdd})
xsd   vdds  vdd   chip_supply
ven   ens   0     0
xen   ens   en    chip_static
vcmi  vcmi  0     0
vcmo  vcmo  0     0
vka   ckas  0     0
xka   ckas  cka   chip_static
vkb   ckbs  0     0
xkb   ckbs  ckb   chip_static
vrs   rsts  0     0
xrs   rsts  rst   chip_static

* ------------------------------------------------------------------------------
* OTA in its cell
* ------------------------------------------------------------------------------
xota  vgp vgn outp outn ibias vcmi vcmo cka ckb rst en vdd 0 ota k={k}
cfp   vgp outn 4p
cfn   vgn outp 4p
cip   vgp 0    4p
cin   vgn 0    4p
clp   outp 0   4p
cln   outn 0   4p

* Bench-only DC paths for the floating virtual grounds and ibias
rgp   vgp   0 1e12
rgn   vgn   0 1e12
rib   ibias 0 1e12

.options method=gear
.control
set num_threads=1
save i(vdd) v(outp) v(outn)
tran 2n 4u uic
meas tran ivdd avg i(vdd) from=3u to=4u
meas tran vop  avg v(outp) from=3u to=4u
let leak = -ivdd * 1e6
echo "leak_ua = $&leak"
echo "out_v = $&vop"
.endc
.end
