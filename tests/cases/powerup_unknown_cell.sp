powerup unknown cell: the deck names a subcircuit that no netlist holds
vsupply supply 0 dc {vdd} pwl(0 0 1u {vdd})
xdivider supply mid no_such_divider
cmid mid 0 1p

.control
set num_threads=1
op
print v(supply) v(mid)
.endc
.end
