* ==============================================================================
* ota_gain.sp : OTA differential DC gain over the output swing
* ==============================================================================

.param target     = 0
.options method=gear reltol=1e-6 vntol=1e-9 abstol=1e-14

* ------------------------------------------------------------------------------
* Supplies and references
* ------------------------------------------------------------------------------
vdd   vdd  0 {vdd}
vdda  vdda 0 {vdd}
vss   vss  0 0
ven   en   0 {vdd}
iref  vdd  iref 10u
vco   vcmo 0 {vdd/2}
xbias iref en ibias nb2 nb3 nb4 nb5 nb6 vcmi vcmo_unused vdd vss bias_gen
vb2   nb2  0 {vdd/3}
vb3   nb3  0 {vdd/3}
vb4   nb4  0 {vdd/3}
vb5   nb5  0 {vdd/3}
vb6   nb6  0 {vdd/3}

* cka held high so that the CMFB sampling capacitors have a DC path
vka   cka  0 {vddh}
vkb   ckb  0 0
vrs   rst  0 0

* ------------------------------------------------------------------------------
* DC servo
* ------------------------------------------------------------------------------
* The differential servo sets the output to the target, and the CM servo
* stands in for the SC CMFB, whose control node has no DC path.
vtd   vtd  0 {target}
bid   nid  0 v = v(vtd) - (v(outp) - v(outn))
vac   nid  nidac dc 0 ac 1
binp  inp  0 v = v(vcmi) + v(nidac)/2
binn  inn  0 v = v(vcmi) - v(nidac)/2
bcm   xota.cmc 0 v = v(ibias) - 100*(v(vcmo) - (v(outp) + v(outn))/2)

* the OTA has its own rail so that idd_ma leaves out the bias generator
xota inp inn outp outn ibias vcmi vcmo cka ckb rst en vdda vss ota k=1

.control
set num_threads=1
let gmin_db = 1000
let idd = 0
let failed = 0
foreach vt -0.6 -0.5 -0.4 -0.3 -0.2 -0.1 0 0.1 0.2 0.3 0.4 0.5 0.6
  alter vtd dc = $vt
  op
  let vod = v(outp) - v(outn)
  let vocm = (v(outp) + v(outn))/2 - v(vcmo)
  let itail = @n.xota.xtail.nsg13_lv_pmos[ids]
  if abs(vod - $vt) > 1e-3 | abs(vocm) > 5e-3 | itail < 150e-6 | itail > 320e-6
    echo operating point check failed at target $vt
    let failed = 1
  end
  if $vt = 0
    let idd = -i(vdda)
  end
  ac lin 1 1 1
  let a = db(mag(v(outp) - v(outn))/mag(v(nidac)))
  echo vod $vt gain_db $&a
  if a < gmin_db
    let gmin_db = a
  end
  destroy all
end
if failed = 0
  echo gain_min_db = $&gmin_db
  let idd_ma = idd*1000
  echo idd_ma = $&idd_ma
end
.endc
.end
