Summer taps from one-sample pulses
*-----------------------------------------------------------------------------
* tap_summer.sp  taps of the output summer on transistors
*-----------------------------------------------------------------------------

.include $ROOT/cells/summer.spice
.include $ROOT/benches/tap_common.inc

* pulse timing
* Each pulse spans one phase-1 sample, with its edges in phase 3. X is
* pulsed first and D after it.
.param txplus  = {trun+1160n}
.param txminus = {trun+1910n}
.param tdplus  = {trun+2660n}
.param tdminus = {trun+3410n}

* differential pulses of both signs, 1 kohm per side
Vxp srcxp 0 pwl(0 {vcmin} {txplus} {vcmin} {txplus+tedge} {vcmin+ampdiff/2} {txplus+4*tphase} {vcmin+ampdiff/2} {txplus+4*tphase+tedge} {vcmin}
+ {txminus} {vcmin} {txminus+tedge} {vcmin-ampdiff/2} {txminus+4*tphase} {vcmin-ampdiff/2} {txminus+4*tphase+tedge} {vcmin})
Vxn srcxn 0 pwl(0 {vcmin} {txplus} {vcmin} {txplus+tedge} {vcmin-ampdiff/2} {txplus+4*tphase} {vcmin-ampdiff/2} {txplus+4*tphase+tedge} {vcmin}
+ {txminus} {vcmin} {txminus+tedge} {vcmin+ampdiff/2} {txminus+4*tphase} {vcmin+ampdiff/2} {txminus+4*tphase+tedge} {vcmin})
Vdp srcdp 0 pwl(0 {vcmin} {tdplus} {vcmin} {tdplus+tedge} {vcmin+ampdiff/2} {tdplus+4*tphase} {vcmin+ampdiff/2} {tdplus+4*tphase+tedge} {vcmin}
+ {tdminus} {vcmin} {tdminus+tedge} {vcmin-ampdiff/2} {tdminus+4*tphase} {vcmin-ampdiff/2} {tdminus+4*tphase+tedge} {vcmin})
Vdn srcdn 0 pwl(0 {vcmin} {tdplus} {vcmin} {tdplus+tedge} {vcmin-ampdiff/2} {tdplus+4*tphase} {vcmin-ampdiff/2} {tdplus+4*tphase+tedge} {vcmin}
+ {tdminus} {vcmin} {tdminus+tedge} {vcmin+ampdiff/2} {tdminus+4*tphase} {vcmin+ampdiff/2} {tdminus+4*tphase+tedge} {vcmin})
Rxp srcxp xp 1k
Rxn srcxn xn 1k
Rdp srcdp dp 1k
Rdn srcdn dn 1k

XDUT xp xn dp dn outp outn h1 h2 h3 h4 l1 l2 l3 l4 hr ib5 vcmi vcmo en vdd 0 summer

* output pin load, 1 pF per side taken on the sample strobe (phase 3)
* A smooth 200 ohm conductance stands in for its switch, as in response.sp.
Bslp outp loadp I = (v(outp) - v(loadp)) * 5m / (1 + exp(-40 * (v(ph3) - vdd / 2)))
Bsln outn loadn I = (v(outn) - v(loadn)) * 5m / (1 + exp(-40 * (v(ph3) - vdd / 2)))
Clp loadp 0 1p
Cln loadn 0 1p

* next stage, cell 5's C10 sampled in phases 2 and 3
XLCp ltp lbp cap_cmim w=77.406u l=77.406u
XLCn ltn lbn cap_cmim w=77.406u l=77.406u
CLBp lbp 0 90.00f
CLBn lbn 0 90.00f
CLTp ltp 0 45.00f
CLTn ltn 0 45.00f
XLS1 ltp h2 vcmi 0 sg13_hv_nmos w=16.00u l=0.45u ng=1 as=5.4400p ad=5.4400p ps=32.680u pd=32.680u
XLS2 lbp l2 outp 0 sg13_hv_nmos w=16.00u l=0.45u ng=1 as=5.4400p ad=5.4400p ps=32.680u pd=32.680u
XLS3 ltp h3 vcmi 0 sg13_hv_nmos w=16.00u l=0.45u ng=1 as=5.4400p ad=5.4400p ps=32.680u pd=32.680u
XLS4 lbp l3 outp 0 sg13_hv_nmos w=16.00u l=0.45u ng=1 as=5.4400p ad=5.4400p ps=32.680u pd=32.680u
XLS5 ltp h4 vcmi 0 sg13_hv_nmos w=16.00u l=0.45u ng=1 as=5.4400p ad=5.4400p ps=32.680u pd=32.680u
XLS6 lbp l4 vcmo 0 sg13_hv_nmos w=16.00u l=0.45u ng=1 as=5.4400p ad=5.4400p ps=32.680u pd=32.680u
XLS7 ltn h2 vcmi 0 sg13_hv_nmos w=16.00u l=0.45u ng=1 as=5.4400p ad=5.4400p ps=32.680u pd=32.680u
XLS8 lbn l2 outn 0 sg13_hv_nmos w=16.00u l=0.45u ng=1 as=5.4400p ad=5.4400p ps=32.680u pd=32.680u
XLS9 ltn h3 vcmi 0 sg13_hv_nmos w=16.00u l=0.45u ng=1 as=5.4400p ad=5.4400p ps=32.680u pd=32.680u
XLS10 lbn l3 outn 0 sg13_hv_nmos w=16.00u l=0.45u ng=1 as=5.4400p ad=5.4400p ps=32.680u pd=32.680u
XLS11 ltn h4 vcmi 0 sg13_hv_nmos w=16.00u l=0.45u ng=1 as=5.4400p ad=5.4400p ps=32.680u pd=32.680u
XLS12 lbn l4 vcmo 0 sg13_hv_nmos w=16.00u l=0.45u ng=1 as=5.4400p ad=5.4400p ps=32.680u pd=32.680u

* switch gates of the other blocks on the shared lines
CGh1 h1 0 1020f
CGh2 h2 0 650f
CGh3 h3 0 510f
CGh4 h4 0 390f
CGhr hr 0 40f
CGl1 l1 0 1020f
CGl2 l2 0 650f
CGl3 l3 0 510f
CGl4 l4 0 390f

.options klu xmu=0.45
.control
set wr_singlescale
save v(ph1) v(ph3) v(srcxp) v(srcxn) v(srcdp) v(srcdn) v(outp) v(outn)
tran 0.1n 4.1u 0 0.5n uic
wrdata tap.dat v(ph1) v(ph3) v(srcxp)-v(srcxn) v(srcdp)-v(srcdn) v(outp)-v(outn)
shell python3 $ROOT/benches/run_cpu.py
.endc
.end
