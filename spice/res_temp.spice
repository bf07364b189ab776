* RES_XHIGH_PO BODY AT THE RUN TEMPERATURE
* ngspice drops the temperature coefficient of the kit's res_xhigh_po body, whose
* value is an expression. The body's sheet value is set here from the kit's own
* tc1 = -1.47e-3 - 5e-7*rs and tc2 = 2.7e-6 (tnom 25 C), at the temperature of the
* deck's .temp line. The override needs the GAUSS term to take precedence over the
* kit's line, and the corner's sheet value is read from res_high_po, which the kit
* moves with the same res corner.
.param res_temp_rs = 2000
.param sw_sky130_fd_pr__res_xhigh_po_rs = {res_temp_rs} + 0*GAUSS(0,0.04,1)
.csparam res_temp_high = {sw_sky130_fd_pr__res_high_po_rs}

.control
if $?temp = 0
  echo "res_temp: the deck has no .temp line"
  quit 1
end
let res_temp_base = 2000 + 300/45*(res_temp_high - 325)
if res_temp_high < 325
  let res_temp_base = 2000 + 300/48*(res_temp_high - 325)
end
let res_temp_dt = $temp - 25
let res_temp_value = res_temp_base*(1 + (-1.47e-3 - 5e-7*res_temp_base)*res_temp_dt + 2.7e-6*res_temp_dt*res_temp_dt)
alterparam res_temp_rs = $&res_temp_value
reset
echo "res_xhigh_po sheet restored to $&res_temp_value ohm/sq"
.endc
