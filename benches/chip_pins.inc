*-----------------------------------------------------------------------------
* chip_pins.inc  pins, reference mirror and next stage of the benches
*-----------------------------------------------------------------------------

* Logic input pin: a 50 ohm driver into pad, ESD and wire capacitance
* (estimate). A bare source resistance into one gate input is a
* sub-picosecond RC that stalls the time step.
.subckt chip_pin source pin
Rdrv source pin 50
Cpad pin    0   1p
.ends chip_pin

* Reference current from a PMOS mirror on vdd, so its current counts on that
* rail and stops when the bias generator opens its path. Cref stands for the
* wiring and decoupling of the reference line. Without it the diode node,
* a few femtofarads under 10 uA, stalled the time step during the supply
* ramp and at later phase edges.
.subckt iref_mirror out supply
Iref mref 0 10u
Cref mref 0 200f
XMR1 mref mref supply supply sg13_lv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMR2 out  mref supply supply sg13_lv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
.ends iref_mirror

* Next stage, 1 pF taken on the sample strobe
* A smooth 200 ohm conductance stands in for its switch, because the
* hysteresis of an ideal switch stalls the time step on slow strobe edges.
.subckt next_stage in strobe held supply
Bsw in held I = (v(in) - v(held)) * 5m / (1 + exp(-40 * (v(strobe) - v(supply) / 2)))
Chold held 0 1p
.ends next_stage
