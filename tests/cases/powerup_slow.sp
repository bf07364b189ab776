powerup slow: the divider's node is still charging at the end of the power-up
vsupply supply 0 dc {vdd} pwl(0 0 1u {vdd})
xdivider supply mid divider
cmid mid 0 100n

.control
set num_threads=1
op
print v(supply) v(mid)
.endc
.end
