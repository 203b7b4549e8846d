*-----------------------------------------------------------------------------
* filter.spice  small filter with one drawn cell, for the line load tests
*-----------------------------------------------------------------------------

.subckt gen clk ph en vdd vss
.ends gen

.subckt drv in out vdd vss k=1 kin=1
xn  out in vss vss sg13_lv_nmos w={1u*kin} l=0.13u ng=1
cw  out vss {2f*k}
.ends drv

.subckt amp en vdd vss
xs  vdd en vss vss sg13_hv_nmos w={2u*k} l=0.45u ng=1
.ends amp

.subckt drawn ph en vdd vss
xd  ph h vdd vss drv k=1 kin=4
xa  en vdd vss amp k=1
cest ph vss 7f  $ plate estimate
.ends drawn

.subckt top clk ph en vdd vss
xl  clk ph en vdd vss gen
xd  ph h vdd vss drv k=3
xp  ph en vdd vss drawn
xa  en vdd vss amp k=1.5
cw  ph vss 40f
.ends top
