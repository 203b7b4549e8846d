* ==============================================================================
* ota_gain.sp : OTA differential DC gain over the output swing
* ==============================================================================

* Each op starts with gmin stepping (noopiter). A plain Newton start failed
* at +0.3 V per side in one typical mismatch sample, and gmin, source and
* transient stepping could not recover it. With noopiter every other point
* at every corner and sample reads the same gain.
.options method=gear reltol=1e-6 vntol=1e-9 abstol=1e-14 noopiter

* ------------------------------------------------------------------------------
* Supplies and references
* ------------------------------------------------------------------------------
* The bias generator supplies ibias, vcmi and vcmo as in the filter, so the
* swing is taken about the output common mode that the cells really have.
* An operating-point sweep, so the supplies and the reference are ideal: the
* chip pin models only shape time steps, and with their 0.5 ohm supply pins
* the sweep's op landed on non-physical solutions (219 A, vcmo at -2.7 V) at
* some targets, each starting from the previous one.
vdd   vdd   0 {vdd}
vdda  vdda  0 {vdd}
ven   en    0 {vdd}
iref  vdd   iref 10u
xbias iref en ib1 ib2 ib3 ib4 ib5 ib6 vcmi vcmo vdd 0 bias_gen

* cka high gives the CMFB sampling capacitors a DC path
vka   cka   0 {vddh}
vkb   ckb   0 0
vrs   rst   0 0

* ------------------------------------------------------------------------------
* DC servo
* ------------------------------------------------------------------------------
* The differential servo sets the output to the target. The common-mode servo
* stands in for the SC CMFB, whose control node has no DC path, and works
* about the replica gate that the CMFB refers to.
vtd   vtd   0 0
bid   nid   0 v = v(vtd) - (v(outp) - v(outn))
vac   nid   nidac dc 0 ac 1
binp  inp   0 v = v(vcmi) + v(nidac)/2
binn  inn   0 v = v(vcmi) - v(nidac)/2
bcm   xota.cmc 0 v = v(xota.vcmr) - 10*(v(vcmo) - (v(outp) + v(outn))/2)

xota  inp inn outp outn ib1 vcmi vcmo cka ckb rst en vdda 0 ota k=1

.control
set num_threads=1

* The servo holds the output at the target plus the OTA's input offset, which
* a mismatch sample makes a few millivolts. That error is taken at the zero
* target first, so that a point counts as held where the output follows its
* target to within 1 mV of it, offset or not.
alter vtd dc = 0
op
let vos = v(outp) - v(outn)
set vos0 = "$&vos"
let vos_mv = vos*1000
echo "servo_offset_mv = $&vos_mv"
destroy all

* Targets are differential, 0.1 V apart, so 0.5 V is 0.25 V per side.
foreach vt -0.6 -0.5 -0.4 -0.3 -0.2 -0.1 0 0.1 0.2 0.3 0.4 0.5 0.6
  alter vtd dc = $vt
  op

  * operating point before the gain is read
  let vod = v(outp) - v(outn)
  let vocm = (v(outp) + v(outn))/2 - v(vcmo)
  let itail = @n.xota.xtail.nsg13_hv_pmos[ids]
  let fold = (v(xota.foldp) + v(xota.foldn))/2 - v(xota.vrefn)
  let source = (v(xota.srcp) + v(xota.srcn))/2 - v(xota.vrefp)
  * A folding node far from its reference means a booster railed and its
  * cascode sits in triode or off.
  set held = 1
  if abs(vod - $vt - $vos0) > 1e-3 | abs(vocm) > 20e-3 | itail < 200e-6 | itail > 450e-6 | abs(fold) > 30e-3 | abs(source) > 30e-3
    set held = 0
  end
  if $vt = 0
    let value = -i(vdda)*1000
    echo "idd_ma = $&value"
    let value = @n.xota.xinp.nsg13_lv_pmos[gm]*1000
    echo "gm_ms = $&value"
    let value = @n.xota.xinp.nsg13_lv_pmos[gm]/@n.xota.xinp.nsg13_lv_pmos[ids]
    echo "gm_id = $&value"
    echo "vcmo_v = $&v(vcmo)"
  end

  * gain at this output, one line per point for the reader
  ac lin 1 1 1
  let a = db(mag(v(outp) - v(outn))/mag(v(nidac)))
  let side = $vt/2
  echo "swing $&side gain_db $&a held $held"
  destroy all
end
shell python3 $ROOT/benches/run_cpu.py
.endc
.end
