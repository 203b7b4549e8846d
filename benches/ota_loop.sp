OTA loop gains in every phase of a cell
*-----------------------------------------------------------------------------
* ota_loop.sp  differential and common-mode loop gain of the OTA
*-----------------------------------------------------------------------------

.include $ROOT/benches/chip_pins.inc

* OTA scale, and the feedback network of the first phase per side
.param cf    = 4p
.param cin   = 5p
.param cl    = 5p
.param k     = 1
.param kc    = 1
.param ks    = 1
.param short = 0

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

XA vgp vgn outp outn ib1 vcmi vcmo cka ckb rst en vdda 0 ota k={k} kc={kc} ks={ks}

* feedback network
Cfp vgp outn {cf+1e-18}
Cfn vgn outp {cf+1e-18}
Cip vgp 0 {cin}
Cin vgn 0 {cin}
Clp outp 0 {cl}
Cln outn 0 {cl}
Rsh outp outn {short > 0 ? 200 : 1e15}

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
* state. Neither path matters near the loop crossovers.
Vvg   vgbase 0 0.5
Vout  outref 0 0.6
Vcmb  cmbase 0 0.3
Bvg   vgdc 0 V = 2 * v(vgbase) - v(outref)
Bcm   cmdc 0 V = v(cmbase) + 500 * ((v(outp) + v(outn)) / 2 - v(outref))
Rfbp  vgp outn 1e9
Rfbn  vgn outp 1e9
Rvgp  vgp vgdc 1e9
Rvgn  vgn vgdc 1e9
Rcm   xa.cmc cmdc 1e8

* loop openers, set to 1 F to break a loop at AC
Copp vgp 0 1e-18
Copn vgn 0 1e-18
Coc  xa.cmc 0 1e-18

* output current injection
Idp 0 outp dc 0 ac 0.5
Idn 0 outn dc 0 ac 0.5 180
Icp 0 outp dc 0 ac 0
Icn 0 outn dc 0 ac 0

.options method=gear reltol=1e-4
.control
set wr_singlescale
set wr_vecnames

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

* Each phase's loops follow here, one block of lines per phase written by
* benches/loops.py, so the transient and operating point run once per OTA.
* phases
shell python3 $ROOT/benches/run_cpu.py
.endc
.end
