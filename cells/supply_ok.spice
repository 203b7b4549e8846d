*******************************************************************************
* supply_ok.spice - enable held low until the driver rail is up
*******************************************************************************
* Junction areas are written as W*0.3u (as, ad) and W+2u (ps, pd).

.subckt supply_ok en vddh en_core vdd vss

* ------------------------------------------------------------------------------
* Enable
* ------------------------------------------------------------------------------
xenp  enb  en   vdd  vdd  sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=2.5u pd=2.5u
xenn  enb  en   vss  vss  sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=2.3u pd=2.3u

* ------------------------------------------------------------------------------
* Driver-rail sense
* ------------------------------------------------------------------------------
* xpr conducts once vddh exceeds vdd by a thick-oxide threshold, a vddh of
* about 2.0 to 2.2 V over the corners, and lifts nrail against a pull-down
* that flows only while en is high. The thick-oxide inverter on vdd takes
* nrail up to vddh on its gates.
xpr   nrail  vdd    vddh   vddh sg13_hv_pmos w=1u   l=0.45u ng=1 as=0.3p  ad=0.3p  ps=3u   pd=3u
xnr   nrail  en     vss    vss  sg13_hv_nmos w=0.3u l=2u    ng=1 as=0.09p ad=0.09p ps=2.3u pd=2.3u
xsp   nsense nrail  vdd    vdd  sg13_hv_pmos w=1u   l=0.45u ng=1 as=0.3p  ad=0.3p  ps=3u   pd=3u
xsn   nsense nrail  vss    vss  sg13_hv_nmos w=1u   l=0.45u ng=1 as=0.3p  ad=0.3p  ps=3u   pd=3u

* ------------------------------------------------------------------------------
* ok and en to en_core
* ------------------------------------------------------------------------------
xi1p  ok     nsense vdd  vdd  sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=2.5u pd=2.5u
xi1n  ok     nsense vss  vss  sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=2.3u pd=2.3u
xa1p  nand   en   vdd    vdd  sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=2.5u pd=2.5u
xa2p  nand   ok   vdd    vdd  sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=2.5u pd=2.5u
xa1n  nand   en   nmid   vss  sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.18p ad=0.18p ps=2.6u pd=2.6u
xa2n  nmid   ok   vss    vss  sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.18p ad=0.18p ps=2.6u pd=2.6u
xo1p  en_core nand vdd   vdd  sg13_lv_pmos w=1u   l=0.13u ng=1 as=0.3p  ad=0.3p  ps=3u   pd=3u
xo1n  en_core nand vss   vss  sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=2.5u pd=2.5u

* ------------------------------------------------------------------------------
* Wire load estimates
* ------------------------------------------------------------------------------
cwsn  nsense vss 2f
cwnr  nrail  vss 2f
cwok  ok     vss 1f
cwnd  nand   vss 1f
cwec  en_core vss 3f

.ends
