* ==============================================================================
* ota_gain.sp : OTA differential DC gain over the output swing
* ==============================================================================

.options method=gear reltol=1e-6 vntol=1e-9 abstol=1e-14

* ------------------------------------------------------------------------------
* Supplies and references
* ------------------------------------------------------------------------------
vdd   vdd  0 {vdd}
vss   vss  0 0
ven   en   0 {vdd}
iib   vdd  ibias 10u
vco   vcmo 0 {vdd/2}

* vcmi from a replica of the input device at its own density, so that the tail
* keeps 0.25 V at every corner
vtr   ntr  0 {vdd - 0.25}
xrep  ntr  vcmi vcmi ntr sg13_lv_pmos w=1.6u l=0.2u ng=1 as=0.48p ad=0.48p ps=3.6u pd=3.6u
irep  vcmi 0 1u

* cka high gives the CMFB sampling capacitors a DC path
vka   cka  0 {vddh}
vkb   ckb  0 0
vrs   rst  0 0

* ------------------------------------------------------------------------------
* DC servo
* ------------------------------------------------------------------------------
* The differential servo sets the output to the target. The common-mode servo
* stands in for the SC CMFB, whose control node has no DC path.
vtd   vtd  0 0
bid   nid  0 v = v(vtd) - (v(outp) - v(outn))
vac   nid  nidac dc 0 ac 1
binp  inp  0 v = v(vcmi) + v(nidac)/2
binn  inn  0 v = v(vcmi) - v(nidac)/2
bcm   xota.cmc 0 v = v(ibias) - 2*(v(vcmo) - (v(outp) + v(outn))/2)

xota  inp inn outp outn ibias vcmi vcmo cka ckb rst en vdd vss ota k=1

.control
set num_threads=1
set gain_min = 1000
set failed = 0
foreach vt -0.6 -0.5 -0.4 -0.3 -0.2 -0.1 0 0.1 0.2 0.3 0.4 0.5 0.6
  alter vtd dc = $vt
  op
  let vod = v(outp) - v(outn)
  let vocm = (v(outp) + v(outn))/2 - v(vcmo)
  let itail = @n.xota.xtail.nsg13_lv_pmos[ids]
  let fold = (v(xota.foldp) + v(xota.foldn))/2 - v(xota.vrefn)
  * a folding node far above vrefn means the booster railed and the cascode sits in triode
  if abs(vod - $vt) > 1e-3 | abs(vocm) > 20e-3 | itail < 150e-6 | itail > 320e-6 | abs(fold) > 30e-3
    echo operating point check failed at target $vt
    set failed = 1
  end
  if $vt = 0
    let value = -i(vdd)*1000
    set idd_ma = $&value
    let value = @n.xota.xinp.nsg13_lv_pmos[gm]*1000
    set gm_ms = $&value
    let value = @n.xota.xinp.nsg13_lv_pmos[gm]/@n.xota.xinp.nsg13_lv_pmos[ids]
    set gm_id = $&value
    set vcmi_v = $&v(vcmi)
  end
  ac lin 1 1 1
  let a = db(mag(v(outp) - v(outn))/mag(v(nidac)))
  echo vod $vt gain_db $&a
  if $vt = 0
    set gain_mid = $&a
  end
  if a < $gain_min
    set gain_min = $&a
  end
  destroy all
end
if $failed = 0
  echo gain_min_db = $gain_min
  echo gain_mid_db = $gain_mid
  echo idd_ma = $idd_ma
  echo gm_ms = $gm_ms
  echo gm_id = $gm_id
  echo vcmi_v = $vcmi_v
end
.endc
.end
