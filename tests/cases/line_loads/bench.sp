Small bench for the line load tests
*-----------------------------------------------------------------------------
* bench.sp  the lines of filter.spice loaded as built
*-----------------------------------------------------------------------------

.include $ROOT/gen.spice
.include $ROOT/bench_loads.inc

Vdd vdd 0 1.2
XL clk ph en vdd 0 gen

.control
run
.endc
.end
