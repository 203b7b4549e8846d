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

* Supply pin: package, bond wire and rail resistance into the on-chip
* decoupling (estimate). A rail tied to an ideal source stalled the time step
* at tight integration options.
.subckt chip_supply source pin
Rpkg source pin 0.5
Cdec pin    0   200p
.ends chip_supply

* Static logic pin (trim code): register output and ESD series resistance
* into the pad. With 50 ohm, the kick of a trim driver's level shifter
* resolving in the vddh ramp stalled the time step on the pin.
.subckt chip_static source pin
Rdrv source pin 1k
Cpad pin    0   1p
.ends chip_static

* Reference current as a PMOS output on vdd would give it, so its current
* counts on that rail and stops when the bias generator opens its path. It
* is behavioural, because the diode node of a transistor mirror, a few
* femtofarads under 10 uA, stalled the time step during the supply ramp and
* at later phase edges, with 200 fF on it as well. The current falls off
* within 0.1 V of the rail, and is within 0.02 % of 10 uA at the pin's
* operating point. Cpad is the pin's pad and ESD, as on the logic pins.
.subckt iref_mirror out supply
Bref supply out I = 10u * tanh((v(supply) - v(out)) / 0.1)
Cpad out 0 1p
.ends iref_mirror

* Next stage, 1 pF taken on the sample strobe
* A smooth 200 ohm conductance stands in for its switch, because the
* hysteresis of an ideal switch stalls the time step on slow strobe edges.
.subckt next_stage in strobe held supply
Bsw in held I = (v(in) - v(held)) * 5m / (1 + exp(-40 * (v(strobe) - v(supply) / 2)))
Chold held 0 1p
.ends next_stage
