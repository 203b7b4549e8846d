* phase_driver.spice - 1.2 V phase to vddh switch gate driver
*******************************************************************************

.subckt phase_driver in out vdd vddh vss k=1

* ------------------------------------------------------------------------------
* Input inverter (core rail)
* ------------------------------------------------------------------------------
* Wide, so that inb rises fast through its drawn wiring and every gate line
* falls ahead of the next phase's rise.
xn0  inb  in   vss  vss   sg13_lv_nmos w=2u   l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xp0  inb  in   vdd  vdd   sg13_lv_pmos w=4u   l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* ------------------------------------------------------------------------------
* Cross-coupled level shifter
* ------------------------------------------------------------------------------
* Pull-downs see only vdd on their gates (1.08 V at the slow corners), so they
* are wide and the cross-coupled loads long enough to lose the fight there.
xn1  lsa  in   vss  vss   sg13_hv_nmos w=4u   l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xn2  lsb  inb  vss  vss   sg13_hv_nmos w=4u   l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xp1  lsa  lsb  vddh vddh  sg13_hv_pmos w=0.5u l=0.6u  ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xp2  lsb  lsa  vddh vddh  sg13_hv_pmos w=0.5u l=0.6u  ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* ------------------------------------------------------------------------------
* Output buffer
* ------------------------------------------------------------------------------
* The output follows lsb, whose falling edge is the direct pull-down, so the
* gate falls ahead of the slow rising edge and the non-overlap gap only grows.
* xp3 is three times its first size for the same reason: with the drawn
* wiring the falling edge had become slower than the rising one and phase 4
* overlapped phase 1 by 4 ns in the drawn cell 5 at slow_hot.
xn3  mid  lsb  vss  vss   sg13_hv_nmos w={0.6u*k} l=0.45u ng=1 as={0.6u*k*0.34u} ad={0.6u*k*0.34u} ps={1.2u*k+0.68u} pd={1.2u*k+0.68u}
xp3  mid  lsb  vddh vddh  sg13_hv_pmos w={6u*k}   l=0.4u  ng=1 as={6u*k*0.34u}   ad={6u*k*0.34u}   ps={12u*k+0.68u}  pd={12u*k+0.68u}
xn4  out  mid  vss  vss   sg13_hv_nmos w={4u*k}   l=0.45u ng=2 as={4u*k*0.34u}   ad={4u*k*0.19u}   ps={8u*k+1.36u}   pd={4u*k+0.76u}
xp4  out  mid  vddh vddh  sg13_hv_pmos w={8u*k}   l=0.4u  ng=4 as={8u*k*0.265u}  ad={8u*k*0.19u}   ps={12u*k+2.12u}  pd={8u*k+1.52u}

* ------------------------------------------------------------------------------
* Wire load estimates
* ------------------------------------------------------------------------------
* internal nodes as extracted in the drawn cell 5
cw_inb  inb  vss 60f
cw_lsa  lsa  vss 35f
cw_lsb  lsb  vss 60f
cw_mid  mid  vss 55f
cw_out  out  vss {3f*k}

.ends
