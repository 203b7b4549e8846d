*******************************************************************************
* phase_delay.spice - late copy of a switch gate line
*******************************************************************************

.subckt phase_delay in out vddh vss k=1

* ------------------------------------------------------------------------------
* Two hv inverters
* ------------------------------------------------------------------------------
* The small first stage sets most of the delay, 1.3 to 1.6 ns behind a k=6
* phase_driver into 1.4 pF, so the top-plate switches are open well before
* the bottom-plate ones start to close.
xn1  mid  in   vss  vss   sg13_hv_nmos w=0.6u     l=0.45u ng=1 as=0.2p ad=0.2p ps=2.0u pd=2.0u
xp1  mid  in   vddh vddh  sg13_hv_pmos w=1.5u     l=0.45u ng=1 as=0.5p ad=0.5p ps=3.7u pd=3.7u
xn2  out  mid  vss  vss   sg13_hv_nmos w={4u*k}   l=0.45u ng=2 as={4u*k*0.34u} ad={4u*k*0.19u} ps={8u*k+1.36u} pd={4u*k+0.76u}
xp2  out  mid  vddh vddh  sg13_hv_pmos w={8u*k}   l=0.45u ng=4 as={8u*k*0.265u} ad={8u*k*0.19u} ps={12u*k+2.12u} pd={8u*k+1.52u}

* ------------------------------------------------------------------------------
* Wire load estimates
* ------------------------------------------------------------------------------
cw_mid  mid  vss 2f
cw_out  out  vss {3f*k}
.ends
