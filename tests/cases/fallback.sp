* ==============================================================================
* fallback.sp : capacitive divider without a DC operating point
* ==============================================================================

v1    a 0 dc 1
c1    a b 1p
c2    b 0 3p

.control
set num_threads=1
op
let vb = v(b)
echo "vb_v = $&vb"
.endc
.end
