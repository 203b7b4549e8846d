*-----------------------------------------------------------------------------
* tap_common.inc  supplies, phases and bias of the tap benches
*-----------------------------------------------------------------------------

* record timing
* The phases start with the bias enable at trun, as the phase generator
* starts them, and the common-mode reset holds for six clocks after it.
.param trun   = 100n
.param tphase = 62.5n
.param tedge  = 0.5n
.param gap    = 2n
.param vcmin  = 0.6
.param ampdiff = 0.2

.include $ROOT/benches/chip_pins.inc

* supplies, ramped because the run starts from zero charge
Vdd  vdds  0 pwl(0 0 50n {vdd})
Vddh vddhs 0 pwl(0 0 50n {vddh})
XSD  vdds  vdd  chip_supply
XSH  vddhs vddh chip_supply

* bias enable and common-mode reset
Ven  en    0 pwl(0 0 {trun} 0 {trun+tedge} {vdd})
Vrst cmrst 0 pwl(0 0 {trun} 0 {trun+tedge} {vdd} {trun+6*tphase} {vdd} {trun+6*tphase+tedge} 0)

* four phases of one clock each, 2 ns apart between 50 % points
Vph1 ph1 0 pulse(0 {vdd} {trun+gap}          {tedge} {tedge} {tphase-gap-tedge} {4*tphase})
Vph2 ph2 0 pulse(0 {vdd} {trun+tphase+gap}   {tedge} {tedge} {tphase-gap-tedge} {4*tphase})
Vph3 ph3 0 pulse(0 {vdd} {trun+2*tphase+gap} {tedge} {tedge} {tphase-gap-tedge} {4*tphase})
Vph4 ph4 0 pulse(0 {vdd} {trun+3*tphase+gap} {tedge} {tedge} {tphase-gap-tedge} {4*tphase})

* reference current as the whole-filter benches give it
XREF iref vdd iref_mirror

XB iref en ib1 ib2 ib3 ib4 ib5 ib6 vcmi vcmo vdd 0 bias_gen

* shared switch drivers as on the top level
XD1 ph1 h1 vdd vddh 0 phase_driver k=6
XD2 ph2 h2 vdd vddh 0 phase_driver k=4
XD3 ph3 h3 vdd vddh 0 phase_driver k=4
XD4 ph4 h4 vdd vddh 0 phase_driver k=3
XE1 h1 l1 vddh 0 phase_delay k=6
XE2 h2 l2 vddh 0 phase_delay k=5
XE3 h3 l3 vddh 0 phase_delay k=4
XE4 h4 l4 vddh 0 phase_delay k=3
XDR cmrst hr vdd vddh 0 phase_driver k=2

* phase line wires as on the top level
CWh1 h1 0 150f
CWh2 h2 0 150f
CWh3 h3 0 150f
CWh4 h4 0 150f
CWhr hr 0 150f
CWl1 l1 0 150f
CWl2 l2 0 150f
CWl3 l3 0 150f
CWl4 l4 0 150f
