Phase generator line loads
*-----------------------------------------------------------------------------
* line_load.sp  charge per edge of each loaded logic output
*-----------------------------------------------------------------------------

.include $ROOT/benches/phase_loads.inc

.csparam vdd_c = {vdd}

* supplies of the loads
Vload vload 0 {vdd}
Vddh  vddh  0 {vddh}

* every line rises at 20 ns and falls at 40 ns in 0.2 ns, as a kit gate would
.param edge = 0.2n
Vph1 ph1     0 pwl(0 0 20n 0 {20n+edge} {vdd} 40n {vdd} {40n+edge} 0)
Vph2 ph2     0 pwl(0 0 20n 0 {20n+edge} {vdd} 40n {vdd} {40n+edge} 0)
Vph3 ph3     0 pwl(0 0 20n 0 {20n+edge} {vdd} 40n {vdd} {40n+edge} 0)
Vph4 ph4     0 pwl(0 0 20n 0 {20n+edge} {vdd} 40n {vdd} {40n+edge} 0)
Vrst cmrst   0 pwl(0 0 20n 0 {20n+edge} {vdd} 40n {vdd} {40n+edge} 0)
Vben bias_en 0 pwl(0 0 20n 0 {20n+edge} {vdd} 40n {vdd} {40n+edge} 0)

.options klu method=gear
.control
set num_threads=1
tran 10p 50n 0 20p

* Charge over 5 ns from each edge, so that the start-up window's
* capacitor behind its resistor on bias_en adds little.
let bad = 0
foreach line vph1 vph2 vph3 vph4 vrst vben
  let q_rise_$line = -1
  let q_fall_$line = -1
  meas tran q_rise_$line integ i($line) from=19.9n to=25n
  meas tran q_fall_$line integ i($line) from=39.9n to=45n
  if q_rise_$line eq -1
    let bad = bad + 1
  end
  if q_fall_$line eq -1
    let bad = bad + 1
  end
end
if bad gt 0
  echo meas_failed = $&bad
  quit 1
end

* mean of both edges, in fF
let ph1_ff     = 1e15 * (abs(q_rise_vph1) + abs(q_fall_vph1)) / (2 * vdd_c)
let ph2_ff     = 1e15 * (abs(q_rise_vph2) + abs(q_fall_vph2)) / (2 * vdd_c)
let ph3_ff     = 1e15 * (abs(q_rise_vph3) + abs(q_fall_vph3)) / (2 * vdd_c)
let ph4_ff     = 1e15 * (abs(q_rise_vph4) + abs(q_fall_vph4)) / (2 * vdd_c)
let cmrst_ff   = 1e15 * (abs(q_rise_vrst) + abs(q_fall_vrst)) / (2 * vdd_c)
let bias_en_ff = 1e15 * (abs(q_rise_vben) + abs(q_fall_vben)) / (2 * vdd_c)
print ph1_ff ph2_ff ph3_ff ph4_ff cmrst_ff bias_en_ff
quit 0
.endc
.end
