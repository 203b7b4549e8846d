FIR cell 4 taps from one-sample pulses
*-----------------------------------------------------------------------------
* tap_cell4.sp  taps of numerator cell 4 on transistors
*-----------------------------------------------------------------------------

.include $ROOT/cells/fir_cell4.spice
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

XDUT inp inn outp outn h1 h2 h3 h4 l1 l2 l3 l4 hr ib3 vcmi vcmo en vdd 0 fir_cell4

* next stage, cell 2's C10 sampled in phase 1
XLCp ltp lbp cap_cmim w=63.350u l=63.350u
XLCn ltn lbn cap_cmim w=63.350u l=63.350u
CLBp lbp 0 60.30f
CLBn lbn 0 60.30f
CLTp ltp 0 30.15f
CLTn ltn 0 30.15f
XLS1 ltp h1 vcmi 0 sg13_hv_nmos w=12.10u l=0.45u ng=1 as=4.1140p ad=4.1140p ps=24.880u pd=24.880u
XLS2 lbp l1 outp 0 sg13_hv_nmos w=12.10u l=0.45u ng=1 as=4.1140p ad=4.1140p ps=24.880u pd=24.880u
XLS3 ltp h4 vcmi 0 sg13_hv_nmos w=12.10u l=0.45u ng=1 as=4.1140p ad=4.1140p ps=24.880u pd=24.880u
XLS4 lbp l4 vcmo 0 sg13_hv_nmos w=12.10u l=0.45u ng=1 as=4.1140p ad=4.1140p ps=24.880u pd=24.880u
XLS5 ltn h1 vcmi 0 sg13_hv_nmos w=12.10u l=0.45u ng=1 as=4.1140p ad=4.1140p ps=24.880u pd=24.880u
XLS6 lbn l1 outn 0 sg13_hv_nmos w=12.10u l=0.45u ng=1 as=4.1140p ad=4.1140p ps=24.880u pd=24.880u
XLS7 ltn h4 vcmi 0 sg13_hv_nmos w=12.10u l=0.45u ng=1 as=4.1140p ad=4.1140p ps=24.880u pd=24.880u
XLS8 lbn l4 vcmo 0 sg13_hv_nmos w=12.10u l=0.45u ng=1 as=4.1140p ad=4.1140p ps=24.880u pd=24.880u

* switch gates of the other blocks on the shared lines
CGh1 h1 0 940f
CGh2 h2 0 660f
CGh3 h3 0 580f
CGh4 h4 0 280f
CGhr hr 0 40f
CGl1 l1 0 900f
CGl2 l2 0 730f
CGl3 l3 0 650f
CGl4 l4 0 280f

.options klu xmu=0.45
.control
set wr_singlescale
save v(ph1) v(ph3) v(srcp) v(srcn) v(outp) v(outn)
tran 0.1n 4.1u 0 0.5n uic
wrdata tap.dat v(ph1) v(ph3) v(srcp)-v(srcn) v(outp)-v(outn)
shell python3 $ROOT/benches/run_cpu.py
.endc
.end
