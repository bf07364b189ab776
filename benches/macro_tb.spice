* CANVELL MACRO TESTBENCH
* The whole macro with its sequencer in the loop. The host supplies, clock and
* power-down pin reach the macro through real source impedances and edges.
.include spice/canvell_core.spice
.include spice/canvell_analog.spice
.include spice/canvell_seq_io.spice
.include spice/res_temp.spice

.param supply_a = {vdd}
.param supply_d = {vddd}
.param supply_ramp = 5u
* PD is released 10 ns after a rising clock edge, the slowest phase for the synchroniser
.param pd_release = 10.51u
* Charge taken from HOLD by a bench disturbance, off unless a deck sets it
.param disturb_charge = 0
.param disturb_time = 120u
* A 1 us step of VDDA, off unless a deck sets it
.param supply_step = 0
.param supply_step_time = 1

* HOST SUPPLIES
vdda_host vdda_host 0 pwl(0 0 {supply_ramp} {supply_a} {supply_step_time} {supply_a}
+ {supply_step_time + 1u} {supply_a + supply_step})
rdda_host vdda_host VDDA 10
cdda VDDA 0 20p
vddd_host vddd_host 0 pwl(0 0 {supply_ramp} {supply_d})
rddd_host vddd_host VDDD 10
cddd VDDD 0 20p

* HOST CLOCK AND POWER-DOWN
vclk_host clk_host 0 pulse(0 {supply_d} 0.5u 2n 2n 498n 1u)
rclk_host clk_host clk 200
cclk_pin clk 0 5f
vpd_host pd_host 0 pwl(0 0 {supply_ramp} {supply_d} {pd_release} {supply_d} {pd_release + 2n} 0)
rpd_host pd_host pd 200
cpd_pin pd 0 5f

* SEQUENCER
* The digital model sits between two bridges; its outputs then pass through the
* transistor output cells, so no bridge drives an analog input.
aseq_in [clk pd] [clk_d pd_d] seq_in
.model seq_in adc_bridge(in_low={0.45*supply_d} in_high={0.55*supply_d} rise_delay=50p fall_delay=50p)
aseq [clk_d pd_d] [bias_en_d buf_en_d bg_en_d phi_fast_d phi_out_d phi_in_d phi_tie_d ready_d] seq
.model seq d_cosim(simulation="$ROOT/build/cosim/canvell_seq_cosim.so" delay=500p)
aseq_out [bias_en_d buf_en_d bg_en_d phi_fast_d phi_out_d phi_in_d phi_tie_d ready_d]
+ [bias_en_l buf_en_l bg_en_l phi_fast_l phi_out_l phi_in_l phi_tie_l ready_l] seq_out
.model seq_out dac_bridge(out_low=0 out_high={supply_d} out_undef={0.5*supply_d} input_load=1e-15 t_rise=200p t_fall=200p)
xio VDDD 0 bias_en_l buf_en_l bg_en_l phi_fast_l phi_out_l phi_in_l phi_tie_l ready_l
+ bias_en buf_en bg_en phi_fast phi_out phi_in phi_tie ready seq_outputs
cready ready 0 20f

* MACRO AND LOAD
xdut VDDA 0 bias_en buf_en bg_en phi_fast phi_out phi_in phi_tie vref canvell_analog
cload vref 0 10p

* HOLD DISTURBANCE
* A 1 us current pulse into the hold node, which the bench reaches by its flat name
idisturb xdut.hold 0 pwl(0 0 {disturb_time} 0 {disturb_time + 1n} {disturb_charge/1u}
+ {disturb_time + 1u} {disturb_charge/1u} {disturb_time + 1.001u} 0)
