OTA loop gains of the drawn denominator cell in every phase
*-----------------------------------------------------------------------------
* den_cell_loop.sp  loop gains of the OTA inside the extracted den_cell
*-----------------------------------------------------------------------------

.include $ROOT/benches/chip_pins.inc

* The cell is driven whole, each phase held in turn, so its own switches and
* capacitors make the feedback network of that phase. The loops are broken
* at the OTA's own nets inside the cell (xp.vgp, xp.vgn, xp.xa_cmc).

* supplies and references
Vdd   vdds   0     {vdd}
XSD   vdds   vdd   chip_supply
Vddh  vddhs  0     {vddh}
XSH   vddhs  vddh  chip_supply
Ven  en   0 {vdd}
Xref  iref   vdd   iref_mirror
XB iref en ib1 ib2 ib3 ib4 ib5 ib6 vcmi vcmo vdd 0 bias_gen

* phases held by benches/loops.py, reset low, trim code 8
Vph1 ph1 0 0
Vph2 ph2 0 0
Vph3 ph3 0 0
Vph4 ph4 0 0
Vrst cmrst 0 0
Vt0 trims0 0 0
Vt1 trims1 0 0
Vt2 trims2 0 0
Vt3 trims3 0 {vdd}
XT0 trims0 trim0 chip_static
XT1 trims1 trim1 chip_static
XT2 trims2 trim2 chip_static
XT3 trims3 trim3 chip_static

* summer outputs at rest
Vinp inp vcmo 0
Vinn inn vcmo 0

XP inp inn outp outn ph1 ph2 ph3 ph4 cmrst trim0 trim1 trim2 trim3 ib6 vcmi vcmo en vdd vddh 0 den_cell

* next stage, set per phase
Clp outp 0 1e-18
Cln outn 0 1e-18

* DC paths for the capacitor-only nodes, bench only
* The virtual grounds get resistive feedback that holds them at vcmi, and
* the CMFB node a servo through 100 Mohm that holds the output common mode
* at vcmo. The feedback is 1 Mohm because the off switches leak some 16 nA
* out of each virtual ground at 85 C, which moved them 100 mV through the
* 1 Gohm of the block deck. Against the 9 pF on each virtual ground it
* matters only well below the loop crossovers. The leakage still moved
* their common mode 21 mV at fast_hot, so vgdc also servoes it onto vcmi.
Bvg   vgdc 0 V = 2 * v(vcmi) - v(vcmo) + 100 * (v(vcmi) - (v(xp.vgp) + v(xp.vgn)) / 2)
Bcm   cmdc 0 V = 0.3 + 500 * ((v(outp) + v(outn)) / 2 - v(vcmo))
Rfbp  xp.vgp outn 1e6
Rfbn  xp.vgn outp 1e6
Rvgp  xp.vgp vgdc 1e6
Rvgn  xp.vgn vgdc 1e6
Rcm   xp.xa_cmc cmdc 1e8

* loop openers, set to 1 F to break a loop at AC
Copp xp.vgp 0 1e-18
Copn xp.vgn 0 1e-18
Coc  xp.xa_cmc 0 1e-18

* output current injection
Idp 0 outp dc 0 ac 0.5
Idn 0 outn dc 0 ac 0.5 180
Icp 0 outp dc 0 ac 0
Icn 0 outn dc 0 ac 0

* Plates that no switch holds in a phase float at DC, so every node gets
* 1 Gohm to ground. With 1 Tohm the operating point fell back to a transient
* one at the hot corners, which stops before the 9 pF plates settle.
.options method=gear reltol=1e-4 rshunt=1e9
.control
set wr_singlescale
set wr_vecnames

* Each phase's loops follow here, one block of lines per phase written by
* benches/loops.py.
* phases
shell python3 $ROOT/benches/run_cpu.py
.endc
.end
