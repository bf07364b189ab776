powerup divider: a two-thirds divider behind a ramped supply
vsupply supply 0 dc {vdd} pwl(0 0 1u {vdd})
xdivider supply mid divider
cmid mid 0 1p

.control
set num_threads=1
op
print v(supply) v(mid)
let mid_v = v(mid)
echo "mid_v = $&mid_v"
.endc
.end
