* phase_driver.spice - 1.2 V phase to vddh switch gate driver
*******************************************************************************

.subckt phase_driver in out vdd vddh vss k=1 kin=1

* ------------------------------------------------------------------------------
* Input inverter (core rail)
* ------------------------------------------------------------------------------
* kin widens the stages of the falling path for drawn wiring. At kin=4 the
* gate lines of the drawn cell 5 fall 3.7 ns ahead of their rise at slow_hot
* with 30 to 60 fF on inb, lsa, lsb and mid. At kin=1 that wiring made
* phase 4 overlap phase 1 by 4 ns there.
xn0  inb  in   vss  vss   sg13_lv_nmos w={0.5u*kin} l=0.13u ng=1 as={0.17p*kin} ad={0.17p*kin} ps={1u*kin+0.68u} pd={1u*kin+0.68u}
xp0  inb  in   vdd  vdd   sg13_lv_pmos w={1u*kin}   l=0.13u ng=1 as={0.34p*kin} ad={0.34p*kin} ps={2u*kin+0.68u} pd={2u*kin+0.68u}

* ------------------------------------------------------------------------------
* Cross-coupled level shifter
* ------------------------------------------------------------------------------
* Pull-downs see only vdd on their gates (1.08 V at the slow corners), so they
* are wide and the cross-coupled loads long enough to lose the fight there.
xn1  lsa  in   vss  vss   sg13_hv_nmos w={2u*sqrt(kin)} l=0.45u ng=1 as={0.68p*sqrt(kin)} ad={0.68p*sqrt(kin)} ps={4u*sqrt(kin)+0.68u} pd={4u*sqrt(kin)+0.68u}
xn2  lsb  inb  vss  vss   sg13_hv_nmos w={2u*sqrt(kin)} l=0.45u ng=1 as={0.68p*sqrt(kin)} ad={0.68p*sqrt(kin)} ps={4u*sqrt(kin)+0.68u} pd={4u*sqrt(kin)+0.68u}
xp1  lsa  lsb  vddh vddh  sg13_hv_pmos w=0.5u l=0.6u  ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xp2  lsb  lsa  vddh vddh  sg13_hv_pmos w=0.5u l=0.6u  ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* ------------------------------------------------------------------------------
* Output buffer
* ------------------------------------------------------------------------------
* The output follows lsb, whose falling edge is the direct pull-down, so the
* gate falls ahead of the slow rising edge and the non-overlap gap only grows.
xn3  mid  lsb  vss  vss   sg13_hv_nmos w={0.6u*k} l=0.45u ng=1 as={0.6u*k*0.34u} ad={0.6u*k*0.34u} ps={1.2u*k+0.68u} pd={1.2u*k+0.68u}
xp3  mid  lsb  vddh vddh  sg13_hv_pmos w={2u*k*(1+2*(kin-1)/3)} l=0.4u ng=1 as={2u*k*(1+2*(kin-1)/3)*0.34u} ad={2u*k*(1+2*(kin-1)/3)*0.34u} ps={4u*k*(1+2*(kin-1)/3)+0.68u} pd={4u*k*(1+2*(kin-1)/3)+0.68u}
xn4  out  mid  vss  vss   sg13_hv_nmos w={4u*k}   l=0.45u ng=2 as={4u*k*0.34u}   ad={4u*k*0.19u}   ps={8u*k+1.36u}   pd={4u*k+0.76u}
xp4  out  mid  vddh vddh  sg13_hv_pmos w={8u*k}   l=0.4u  ng=4 as={8u*k*0.265u}  ad={8u*k*0.19u}   ps={12u*k+2.12u}  pd={8u*k+1.52u}

* ------------------------------------------------------------------------------
* Wire load estimates
* ------------------------------------------------------------------------------
cw_inb  inb  vss 1f
cw_lsa  lsa  vss 1f
cw_lsb  lsb  vss 1f
cw_mid  mid  vss {1f*k}
cw_out  out  vss {3f*k}

.ends
