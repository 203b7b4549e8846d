FIR cell 1 driven by a stopband tone
*-----------------------------------------------------------------------------
* tone_cell1.sp  stopband tone through numerator cell 1 on transistors
*-----------------------------------------------------------------------------

.include $ROOT/cells/fir_cell1.spice
.include $ROOT/benches/tap_common.inc

* tone timing
* The tone rises over tonset while the common-mode reset still holds, so
* the cell is in its steady state three samples after the reset ends.
.param fin     = 1.2meg
.param amptone = 0.44
.param tstart  = 0.3u
.param tonset  = 0.4u
.param rsource = 1k

* differential tone with a raised-cosine onset, rsource per side
Bsp srcp 0 V = vcmin * min(1, max(0, v(vdd)) / {vdd}) + 0.25*amptone*sin(6.283185307*fin*(time-tstart))*(time < tstart ? 0 : (time < tstart+tonset ? (1-cos(3.14159265*(time-tstart)/tonset)) : 2))
Bsn srcn 0 V = vcmin * min(1, max(0, v(vdd)) / {vdd}) - 0.25*amptone*sin(6.283185307*fin*(time-tstart))*(time < tstart ? 0 : (time < tstart+tonset ? (1-cos(3.14159265*(time-tstart)/tonset)) : 2))
Rsp srcp inp {rsource}
Rsn srcn inn {rsource}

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

* The sampled charges are read across C10 and across the next stage's C10
* in phase 2, while their plates float, and the first transfer at the
* amplifier output at the end of phase 4.
.options klu xmu=0.45
.control
set wr_singlescale
save v(ph1) v(ph2) v(ph4) v(srcp) v(srcn) v(inp) v(inn) v(outp) v(outn) i(vdd) v(xdut.c10tp) v(xdut.c10bp) v(xdut.c10tn) v(xdut.c10bn) v(ltp) v(lbp) v(ltn) v(lbn)
tran 0.1n 4.35u 0 0.5n uic
wrdata tone.dat v(ph1) v(ph2) v(ph4) v(srcp)-v(srcn) v(inp)-v(inn) (v(xdut.c10tp)-v(xdut.c10bp))-(v(xdut.c10tn)-v(xdut.c10bn)) (v(ltp)-v(lbp))-(v(ltn)-v(lbn)) v(outp) v(outn) i(vdd)
shell python3 $ROOT/benches/run_cpu.py
.endc
.end
