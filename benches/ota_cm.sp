* ==============================================================================
* ota_cm.sp : OTA common-mode reset, release and settled CMFB error
* ==============================================================================

.include $ROOT/benches/chip_pins.inc

.options method=gear reltol=1e-4

* ------------------------------------------------------------------------------
* Supplies and references
* ------------------------------------------------------------------------------
vdd   vdds   0     {vdd}
xsd   vdds   vdd   chip_supply
vdda  vddas  0     {vdd}
xsa   vddas  vdda  chip_supply
vddh  vddhs  0     {vddh}
xsh   vddhs  vddh  chip_supply
ven   en     0     pwl(0 0 1n 0 1.5n {vdd})
xref  iref   vdd   iref_mirror
xbias iref en ib1 ib2 ib3 ib4 ib5 ib6 vcmi vcmo vdd 0 bias_gen

* ------------------------------------------------------------------------------
* Clocks and reset
* ------------------------------------------------------------------------------
* The reset is asserted with the bias enable and lasts six 62.5 ns cycles, as in
* the wake-up sequence, and falls while cka is high.
vcka  cka   0 pulse(0 {vddh} 0    0.5n 0.5n 60n 250n)
vckb  ckb   0 pulse(0 {vddh} 125n 0.5n 0.5n 60n 250n)
vrst  rst   0 pwl(0 0 1n 0 1.5n {vddh} 376n {vddh} 376.5n 0)

* ------------------------------------------------------------------------------
* OTA in a cell phase
* ------------------------------------------------------------------------------
.param k = 1
xota  vgp vgn outp outn ib1 vcmi vcmo cka ckb rst en vdda 0 ota k={k}
cfp   vgp outn 4p
cfn   vgn outp 4p
cip   vgp 0    4p
cin   vgn 0    4p

* The virtual grounds are held at vcmi during the reset and float after it.
* Ideal switches are bench only.
srp   vgp vcmi rst 0 vgreset
srn   vgn vcmi rst 0 vgreset
.model vgreset sw vt=1.5 vh=0.1 ron=1k roff=1e15

.control
set num_threads=1
set failed = 0
foreach kk 0.8 0.85 1 1.2 1.6 2.15 2.2
  alterparam k = $kk
  reset
  tran 0.5n 3u uic
  let ocm = (v(outp) + v(outn))/2
  let ocm_err = abs(ocm - v(vcmo))
  unset reset_k step_k cm_k
  meas tran reset_max max ocm_err from=276n to=376n
  meas tran ocm_pre find ocm at=366n
  meas tran ocm_post find ocm at=1366n
  meas tran ocm_end avg ocm from=2.5u to=3u
  meas tran vcmo_end avg v(vcmo) from=2.5u to=3u
  meas tran idd_end avg i(vdda) from=2.5u to=3u
  set reset_k = "$&reset_max"
  let value = abs(ocm_post - ocm_pre)
  set step_k = "$&value"
  let value = abs(ocm_end - vcmo_end)
  set cm_k = "$&value"
  if $?cm_k = 0
    echo measurement failed at k $kk
    set failed = 1
  else
    echo k $kk reset_error_v $reset_k release_step_v $step_k cm_error_v $cm_k
    if $kk = 1
      let value = -idd_end*1000
      set idd_ma = "$&value"
    end
  end
  destroy all
end
if $failed = 0
  echo idd_ma = $idd_ma
end
.endc
.end
