powerup wrong dc: the supply's dc value is not where its ramp ends
vsupply supply 0 dc 1.5 pwl(0 0 1u {vdd})
xdivider supply mid divider
cmid mid 0 1p

.control
set num_threads=1
op
print v(supply) v(mid)
.endc
.end
