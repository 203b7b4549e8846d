OTA input-referred noise
*-----------------------------------------------------------------------------
* ota_noise.sp  input-referred noise density of the OTA
*-----------------------------------------------------------------------------

.include $ROOT/benches/chip_pins.inc

* feedback network, per side
.param cf    = 4p
.param cin   = 4p
.param cl    = 4p
.param k     = 1
.param kc    = 1
.param ks    = 1

* supplies and references
Vdd   vdds   0     {vdd}
XSD   vdds   vdd   chip_supply
Vdda  vddas  0     {vdd}
XSA   vddas  vdda  chip_supply
Vddh  vddhs  0     {vddh}
XSH   vddhs  vddh  chip_supply
Ven  en   0 {vdd}
Xref  iref   vdd   iref_mirror
XB iref en ib1 ib2 ib3 ib4 ib5 ib6 vcmi vcmo vdd 0 bias_gen

* CMFB clocks, held at phase 1 from 2 us on as in the small-signal runs
Vckap ckap 0 pulse({vddh} 0 62.5n 0.5n 0.5n 187n 250n)
Vckbp ckbp 0 pulse(0 {vddh} 125n 0.5n 0.5n 62n 250n)
Bcka cka 0 V = time > 2.01u ? v(vddh) : v(ckap)
Bckb ckb 0 V = time > 2.01u ? 0 : v(ckbp)
Vrst rst 0 pulse(0 {vddh} 1n 0.5n 0.5n 300n 1)

XA xin vgn outp outn ib1 vcmi vcmo cka ckb rst en vdda 0 ota k={k} kc={kc} ks={ks}

* feedback network
Cfp vgp outn {cf+1e-18}
Cfn vgn outp {cf+1e-18}
Cip vgp 0 {cin}
Cin vgn 0 {cin}
Clp outp 0 {cl}
Cln outn 0 {cl}

* test source in series with the positive input
Vnin vgp xin dc 0 ac 1

* virtual grounds held at vcmi through the transient, which settles the
* CMFB at the intended input common mode, and released for the small-signal
* runs
Vvgr vgr 0 {vddh}
Srp vgp vcmi vgr 0 vgreset
Srn vgn vcmi vgr 0 vgreset
.model vgreset sw vt=1.5 vh=0.1 ron=1k roff=1e15

* DC paths for the capacitor-only nodes, bench only
* The virtual grounds get resistive feedback through 1 Gohm and the CMFB node
* a high-gain servo through 100 Mohm, which outweighs the off switches that
* leak into it at fast_hot, so the operating point lands on the transient
* state. Neither path matters near the loop crossovers. Both are noiseless,
* because below 10 kHz their current noise on the virtual grounds would
* outweigh the OTA.
Vvg   vgbase 0 0.5
Vout  outref 0 0.6
Vcmb  cmbase 0 0.3
Bvg   vgdc 0 V = 2 * v(vgbase) - v(outref)
Bcm   cmdc 0 V = v(cmbase) + 500 * ((v(outp) + v(outn)) / 2 - v(outref))
Rfbp  vgp outn 1e9 noisy=0
Rfbn  vgn outp 1e9 noisy=0
Rvgp  vgp vgdc 1e9 noisy=0
Rvgn  vgn vgdc 1e9 noisy=0
Rcm   xa.cmc cmdc 1e8 noisy=0

.options method=gear reltol=1e-4
.control
set wr_singlescale
set wr_vecnames
set num_threads=1

* settled state with the CMFB clocked
tran 1n 3u uic
meas tran vg_end  avg v(vcmi)   from=2.5u to=3u
meas tran cmc_end avg v(xa.cmc) from=2.5u to=3u
meas tran out_end avg v(outp)   from=2.5u to=3u
meas tran idd_end avg i(vdda)   from=2.5u to=3u
set vg_tran = $&vg_end
set cmc_tran = $&cmc_end
set idd_tran = $&idd_end
set out_tran = $&out_end
alter vvg dc = $vg_tran
alter vvgr dc = 0
alter vout dc = $out_tran
alter vcmb dc = $cmc_tran
echo "transient: vg $vg_tran cmc $cmc_tran out $out_tran idd $idd_tran"

* operating point against the transient
op
let idd_op = i(vdda)
let out_op = v(outp)
let current_ratio = idd_op / $idd_tran
let cm_shift = abs(out_op - $out_tran)
echo "op_current_ratio = $&current_ratio"
echo "op_cm_shift_v = $&cm_shift"
if current_ratio < 0.98 | current_ratio > 1.02 | cm_shift > 0.01
  echo operating point differs from the settled transient, no noise printed
  quit 1
end

* Spectrum against the test source, with one vector per noise generator. The
* points are 20 a decade from 1 kHz, so point 60 is 1 MHz.
noise v(outp, outn) vnin dec 20 1k 100meg 1
setplot noise1
let density = abs(inoise_spectrum)
let nv_1m = density[60] * 1e9
let nv_100k = density[40] * 1e9
* white floor: the lowest density from 1 to 30 MHz, above the flicker corner
* and below the loop crossovers
let nv_white = vecmin(density[60,89]) * 1e9
let floor_at = 60
let index = 60
while index < 90
  if density[index] < density[floor_at]
    let floor_at = index
  end
  let index = index + 1
end
let f_white = frequency[floor_at]
echo "in_noise_nv = $&nv_1m"
echo "in_noise_100k_nv = $&nv_100k"
echo "white_noise_nv = $&nv_white"
echo "white_noise_hz = $&f_white"
set filetype=ascii
write ota_noise.raw

* in-band density, the root mean square from 1 kHz to the 800 kHz edge
noise v(outp, outn) vnin dec 20 1k 800k
setplot noise4
let nv_band = inoise_total / sqrt(799e3) * 1e9
echo "inband_noise_nv = $&nv_band"
shell python3 $ROOT/benches/run_cpu.py
.endc
.end
