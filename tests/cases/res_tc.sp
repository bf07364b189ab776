res_xhigh_po body restored at the run temperature
* One 10 um by 1 um res_xhigh_po at a fixed 1 V; the test adds the kit section and .temp.
.include spice/res_temp.spice
xr top 0 0 sky130_fd_pr__res_xhigh_po w=1 l=10
vtop top 0 1
.control
set num_threads=1
op
let ohms = -1/i(vtop)
echo "ohms = $&ohms"
.endc
.end
