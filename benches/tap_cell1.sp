FIR cell 1 taps from one-sample pulses
*-----------------------------------------------------------------------------
* tap_cell1.sp  taps of numerator cell 1 on transistors
*-----------------------------------------------------------------------------

.include $ROOT/cells/fir_cell1.spice
.include $ROOT/benches/tap_common.inc

* pulse timing
* Each pulse spans one phase-1 sample, with its edges in phase 3.
.param tplus  = {trun+1160n}
.param tminus = {trun+2660n}

* differential pulses of both signs, 1 kohm per side
Vxp srcp 0 pwl(0 {vcmin} {tplus} {vcmin} {tplus+tedge} {vcmin+ampdiff/2} {tplus+4*tphase} {vcmin+ampdiff/2} {tplus+4*tphase+tedge} {vcmin}
+ {tminus} {vcmin} {tminus+tedge} {vcmin-ampdiff/2} {tminus+4*tphase} {vcmin-ampdiff/2} {tminus+4*tphase+tedge} {vcmin})
Vxn srcn 0 pwl(0 {vcmin} {tplus} {vcmin} {tplus+tedge} {vcmin-ampdiff/2} {tplus+4*tphase} {vcmin-ampdiff/2} {tplus+4*tphase+tedge} {vcmin}
+ {tminus} {vcmin} {tminus+tedge} {vcmin+ampdiff/2} {tminus+4*tphase} {vcmin+ampdiff/2} {tminus+4*tphase+tedge} {vcmin})
Rsp srcp inp 1k
Rsn srcn inn 1k

XDUT inp inn outp outn h1 h2 h3 h4 l1 l2 l3 l4 hr ib1 vcmi vcmo en vdd 0 fir_cell1

* next stage, cell 3's C10 sampled in phase 1
XLCp ltp lbp cap_cmim w=39.274u l=39.274u
XLCn ltn lbn cap_cmim w=39.274u l=39.274u
CLBp lbp 0 23.20f
CLBn lbn 0 23.20f
CLTp ltp 0 11.60f
CLTn ltn 0 11.60f
XLS1 ltp h1 vcmi 0 sg13_hv_nmos w=4.60u l=0.45u ng=1 as=1.5640p ad=1.5640p ps=9.880u pd=9.880u
XLS2 lbp l1 outp 0 sg13_hv_nmos w=4.60u l=0.45u ng=1 as=1.5640p ad=1.5640p ps=9.880u pd=9.880u
XLS3 ltp h4 vcmi 0 sg13_hv_nmos w=4.60u l=0.45u ng=1 as=1.5640p ad=1.5640p ps=9.880u pd=9.880u
XLS4 lbp l4 vcmo 0 sg13_hv_nmos w=4.60u l=0.45u ng=1 as=1.5640p ad=1.5640p ps=9.880u pd=9.880u
XLS5 ltn h1 vcmi 0 sg13_hv_nmos w=4.60u l=0.45u ng=1 as=1.5640p ad=1.5640p ps=9.880u pd=9.880u
XLS6 lbn l1 outn 0 sg13_hv_nmos w=4.60u l=0.45u ng=1 as=1.5640p ad=1.5640p ps=9.880u pd=9.880u
XLS7 ltn h4 vcmi 0 sg13_hv_nmos w=4.60u l=0.45u ng=1 as=1.5640p ad=1.5640p ps=9.880u pd=9.880u
XLS8 lbn l4 vcmo 0 sg13_hv_nmos w=4.60u l=0.45u ng=1 as=1.5640p ad=1.5640p ps=9.880u pd=9.880u

* switch gates of the other blocks on the shared lines
CGh1 h1 0 1050f
CGh2 h2 0 710f
CGh3 h3 0 610f
CGh4 h4 0 360f
CGhr hr 0 40f
CGl1 l1 0 1010f
CGl2 l2 0 780f
CGl3 l3 0 680f
CGl4 l4 0 360f

.options klu xmu=0.45
.control
set wr_singlescale
save v(ph1) v(ph3) v(srcp) v(srcn) v(outp) v(outn)
tran 0.1n 4.1u 0 0.5n uic
wrdata tap.dat v(ph1) v(ph3) v(srcp)-v(srcn) v(outp)-v(outn)
shell python3 $ROOT/benches/run_cpu.py
.endc
.end
