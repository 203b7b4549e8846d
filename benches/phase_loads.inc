*-----------------------------------------------------------------------------
* phase_loads.inc  phase generator outputs loaded as in the filter
*-----------------------------------------------------------------------------

* The drivers and enable gates take their core rail from vload, so that the
* vdd current of a bench is the logic's own. tests/python/test_line_loads.py
* holds these loads to cells/channel_filter.spice and the cells below it.

* switch drivers of channel_filter
XD1  ph1   h1  vload vddh 0 phase_driver k=6
XD2  ph2   h2  vload vddh 0 phase_driver k=4
XD3  ph3   h3  vload vddh 0 phase_driver k=4
XD4  ph4   h4  vload vddh 0 phase_driver k=3
XDR  cmrst hr  vload vddh 0 phase_driver k=2

* switch drivers of den_cell
XP1  ph1   hp1 vload vddh 0 phase_driver k=1 kin=4
XP2  ph2   hp2 vload vddh 0 phase_driver k=2 kin=4
XP3  ph3   hp3 vload vddh 0 phase_driver k=1 kin=4
XP4  ph4   hp4 vload vddh 0 phase_driver k=1 kin=4
XPR  cmrst hpr vload vddh 0 phase_driver k=1 kin=4

* enable gates of bias_gen and of the OTAs in cells 1 to 5 and the summer
XEB  bias_en vload 0 bias_gen_enable
XE1  bias_en vload 0 ota_enable
XE2  bias_en vload 0 ota_enable
XE3  bias_en vload 0 ota_enable
XE4  bias_en vload 0 ota_enable
XE5  bias_en vload 0 ota_enable
XES  bias_en vload 0 ota_enable

* wiring of the drawn den_cell on its ports
XPW  ph1 ph2 ph3 ph4 cmrst bias_en 0 den_cell_wiring

*-----------------------------------------------------------------------------
* Drawn wiring
*-----------------------------------------------------------------------------
* Total capacitance of each port net in the Magic extraction of den_cell
* (signoff extract), couplings to other nets taken to ground. make
* logic-alone compares these values with a new extraction before it runs.
.subckt den_cell_wiring ph1 ph2 ph3 ph4 cmrst en vss
Cph1   ph1   vss 18.95f
Cph2   ph2   vss 19.91f
Cph3   ph3   vss 20.44f
Cph4   ph4   vss 21.02f
Ccmrst cmrst vss 21.41f
Cen    en    vss 33.64f
.ends den_cell_wiring

*-----------------------------------------------------------------------------
* Enable gates
*-----------------------------------------------------------------------------
* Copies of every device whose gate or resistor hangs on en. Drains and
* sources sit on the rail nearest their working point in the cell, so that
* each gate sees its channel as in the cell.
.subckt ota_enable en vdd vss
xenp   enb    en     vdd    vdd   sg13_lv_pmos w=1u    l=0.13u ng=1 as=0.3p   ad=0.3p   ps=3u    pd=3u
xenn   enb    en     vss    vss   sg13_lv_nmos w=0.5u  l=0.13u ng=1 as=0.15p  ad=0.15p  ps=2.5u  pd=2.5u
xsm1   vss    en     vss    vss   sg13_hv_nmos w=2u    l=0.45u ng=1 as=0.6p   ad=0.6p   ps=4u    pd=4u
xsm2   vss    en     vss    vss   sg13_hv_nmos w=2u    l=0.45u ng=1 as=0.6p   ad=0.6p   ps=4u    pd=4u
xsm3   vss    en     vss    vss   sg13_hv_nmos w=2u    l=0.45u ng=1 as=0.6p   ad=0.6p   ps=4u    pd=4u
xsrn   vdd    en     vdd    vss   sg13_hv_nmos w=2u    l=0.45u ng=1 as=0.6p   ad=0.6p   ps=4u    pd=4u
xsm4   vss    en     vss    vss   sg13_hv_nmos w=2u    l=0.45u ng=1 as=0.6p   ad=0.6p   ps=4u    pd=4u
xoff2  vdd    en     vdd    vdd   sg13_lv_pmos w=1u    l=0.13u ng=1 as=0.3p   ad=0.3p   ps=3u    pd=3u
xoff3  vdd    en     vdd    vdd   sg13_lv_pmos w=1u    l=0.13u ng=1 as=0.3p   ad=0.3p   ps=3u    pd=3u
xoff11 vdd    en     vdd    vdd   sg13_lv_pmos w=1u    l=0.13u ng=1 as=0.3p   ad=0.3p   ps=3u    pd=3u
xoff13 vdd    en     vdd    vdd   sg13_lv_pmos w=1u    l=0.13u ng=1 as=0.3p   ad=0.3p   ps=3u    pd=3u
xoff14 vdd    en     vdd    vdd   sg13_lv_pmos w=1u    l=0.13u ng=1 as=0.3p   ad=0.3p   ps=3u    pd=3u
.ends ota_enable

* The start-up window's resistor and capacitor are copied whole, because
* bias_en charges the capacitor through the resistor.
.subckt bias_gen_enable en vdd vss
xenp  enb  en   vdd  vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=3u pd=3u
xenn  enb  en   vss  vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=2.5u pd=2.5u
xrdl  en   ndl  vss  rhigh w=0.5u l=160u
xcdl  ndl  vss  cap_cmim w=18u l=18u
xsw0  vss  en   vss  vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.2p ad=1.2p ps=6u pd=6u
xoff2 vdd  en   vdd  vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=3u pd=3u
xoff4 vdd  en   vdd  vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=3u pd=3u
xssa  vss  en   vss  vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.6p ad=0.6p ps=4u pd=4u
xoff8 vdd  en   vdd  vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=3u pd=3u
xoffb vdd  en   vdd  vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=3u pd=3u
.ends bias_gen_enable
