* trim_bank.spice - 4-bit binary trim capacitor for C21
*******************************************************************************

.subckt trim_bank a b g0 g1 g2 g3 vss c21=1p

* ------------------------------------------------------------------------------
* Unit sizes
* ------------------------------------------------------------------------------
* One unit is 0.08 c21 / 15. The side solves the model's area term (1.5 fF/um2)
* plus its 40 aF/um edge term, which alone would make the LSB 5 % large. The
* kit's minimum side of 1.14 um limits c21 to about 0.4 pF and up.
.param cunit = {c21*0.08/15}
.param wunit = {(sqrt(2.56e-20+6e-3*cunit)-1.6e-10)/3e-3}
* Switch width per unit keeps Ron x unit near 50 ps at slow_hot (3 kohm um at 0.9 V).
.param wsw   = {max(0.35u, 3.5e5*c21)}

* ------------------------------------------------------------------------------
* Bit 0, one unit
* ------------------------------------------------------------------------------
xc0a  a   n0  cap_cmim w={wunit} l={wunit}
xs0   n0  g0  b   vss  sg13_hv_nmos w={wsw}   l=0.45u ng=1 as={wsw*0.34u}   ad={wsw*0.34u}   ps={2*wsw+0.68u}  pd={2*wsw+0.68u}

* ------------------------------------------------------------------------------
* Bit 1, two units
* ------------------------------------------------------------------------------
xc1a  a   n1  cap_cmim w={wunit} l={wunit}
xc1b  a   n1  cap_cmim w={wunit} l={wunit}
xs1   n1  g1  b   vss  sg13_hv_nmos w={2*wsw} l=0.45u ng=1 as={2*wsw*0.34u} ad={2*wsw*0.34u} ps={4*wsw+0.68u}  pd={4*wsw+0.68u}

* ------------------------------------------------------------------------------
* Bit 2, four units
* ------------------------------------------------------------------------------
xc2a  a   n2  cap_cmim w={wunit} l={wunit}
xc2b  a   n2  cap_cmim w={wunit} l={wunit}
xc2c  a   n2  cap_cmim w={wunit} l={wunit}
xc2d  a   n2  cap_cmim w={wunit} l={wunit}
xs2   n2  g2  b   vss  sg13_hv_nmos w={4*wsw} l=0.45u ng=2 as={4*wsw*0.34u} ad={4*wsw*0.19u} ps={8*wsw+1.36u}  pd={4*wsw+0.76u}

* ------------------------------------------------------------------------------
* Bit 3, eight units
* ------------------------------------------------------------------------------
xc3a  a   n3  cap_cmim w={wunit} l={wunit}
xc3b  a   n3  cap_cmim w={wunit} l={wunit}
xc3c  a   n3  cap_cmim w={wunit} l={wunit}
xc3d  a   n3  cap_cmim w={wunit} l={wunit}
xc3e  a   n3  cap_cmim w={wunit} l={wunit}
xc3f  a   n3  cap_cmim w={wunit} l={wunit}
xc3g  a   n3  cap_cmim w={wunit} l={wunit}
xc3h  a   n3  cap_cmim w={wunit} l={wunit}
xs3   n3  g3  b   vss  sg13_hv_nmos w={8*wsw} l=0.45u ng=2 as={8*wsw*0.34u} ad={8*wsw*0.19u} ps={16*wsw+1.36u} pd={8*wsw+0.76u}

* ------------------------------------------------------------------------------
* Plate and wire estimates
* ------------------------------------------------------------------------------
* Bottom plates (MINUS) face the switches, so with a bit on their 5 % lands on b.
cbp0  n0  vss {0.05*1*cunit}
cbp1  n1  vss {0.05*2*cunit}
cbp2  n2  vss {0.05*4*cunit}
cbp3  n3  vss {0.05*8*cunit}
cw_a  a   vss 2f
cw_b  b   vss 1f
cw_n0 n0  vss 0.3f
cw_n1 n1  vss 0.3f
cw_n2 n2  vss 0.5f
cw_n3 n3  vss 0.5f

.ends
