* ctrl_cosim: apc_ctrl (rtl/apc_ctrl.sv) in ngspice's d_cosim, run by Icarus (simulation="ivlng").
* A bench fragment, not a cell: `.include` it (from benches/: include/ctrl_cosim.sp) and instantiate
*   xctrl vddd vss clk rst_n en code3 code2 code1 code0 trim_in4 trim_in3 trim_in2 trim_in1 trim_in0
*   + vdd_ok ilim therm14 ... therm0 drv_en trim4 trim3 trim2 trim1 trim0 ready fault ctrl_cosim
* Needs build/cosim/apc_ctrl.vvp (rtl/build_cosim.sh builds it) and the deck's .param vddd.
* Inputs: adc_bridge at half the logic supply, each pin loaded by 5 fF (input buffer and wire).
* Outputs: dac_bridge with 2 ns rise and fall at 0 / vddd, each through 200 ohm (the output buffer's
* resistance) into the pin, so the macro's level shifters see real edges and their own gate load.
* Port order of the d_cosim vectors follows the module's ports, vectors MSB first.
.subckt ctrl_cosim vddd vss clk rst_n en code3 code2 code1 code0
+ trim_in4 trim_in3 trim_in2 trim_in1 trim_in0 vdd_ok ilim
+ therm14 therm13 therm12 therm11 therm10 therm9 therm8 therm7 therm6 therm5 therm4 therm3 therm2
+ therm1 therm0 drv_en trim4 trim3 trim2 trim1 trim0 ready fault

.model ctrl_in adc_bridge (in_low={vddd/2} in_high={vddd/2} rise_delay=1e-10 fall_delay=1e-10)
ain [%vd(clk vss) %vd(rst_n vss) %vd(en vss) %vd(code3 vss) %vd(code2 vss) %vd(code1 vss)
+ %vd(code0 vss) %vd(trim_in4 vss) %vd(trim_in3 vss) %vd(trim_in2 vss) %vd(trim_in1 vss)
+ %vd(trim_in0 vss) %vd(vdd_ok vss) %vd(ilim vss)]
+ [d_clk d_rst_n d_en d_c3 d_c2 d_c1 d_c0 d_ti4 d_ti3 d_ti2 d_ti1 d_ti0 d_vok d_ilim] ctrl_in

.model ctrl_vlog d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/apc_ctrl.vvp"]
adut [d_clk d_rst_n d_en d_c3 d_c2 d_c1 d_c0 d_ti4 d_ti3 d_ti2 d_ti1 d_ti0 d_vok d_ilim]
+ [d_t14 d_t13 d_t12 d_t11 d_t10 d_t9 d_t8 d_t7 d_t6 d_t5 d_t4 d_t3 d_t2 d_t1 d_t0
+ d_drv d_tr4 d_tr3 d_tr2 d_tr1 d_tr0 d_ready d_fault] ctrl_vlog

.model ctrl_out dac_bridge (out_low=0 out_high={vddd} out_undef={vddd/2} t_rise=2e-9 t_fall=2e-9)
aout [d_t14 d_t13 d_t12 d_t11 d_t10 d_t9 d_t8 d_t7 d_t6 d_t5 d_t4 d_t3 d_t2 d_t1 d_t0
+ d_drv d_tr4 d_tr3 d_tr2 d_tr1 d_tr0 d_ready d_fault]
+ [o_t14 o_t13 o_t12 o_t11 o_t10 o_t9 o_t8 o_t7 o_t6 o_t5 o_t4 o_t3 o_t2 o_t1 o_t0
+ o_drv o_tr4 o_tr3 o_tr2 o_tr1 o_tr0 o_ready o_fault] ctrl_out

* Output buffers' resistance.
rt14 o_t14 therm14 200
rt13 o_t13 therm13 200
rt12 o_t12 therm12 200
rt11 o_t11 therm11 200
rt10 o_t10 therm10 200
rt9 o_t9 therm9 200
rt8 o_t8 therm8 200
rt7 o_t7 therm7 200
rt6 o_t6 therm6 200
rt5 o_t5 therm5 200
rt4 o_t4 therm4 200
rt3 o_t3 therm3 200
rt2 o_t2 therm2 200
rt1 o_t1 therm1 200
rt0 o_t0 therm0 200
rdrv o_drv drv_en 200
rtr4 o_tr4 trim4 200
rtr3 o_tr3 trim3 200
rtr2 o_tr2 trim2 200
rtr1 o_tr1 trim1 200
rtr0 o_tr0 trim0 200
rrdy o_ready ready 200
rflt o_fault fault 200

* The logic's supply current: apc_ctrl at 10 MHz draws about 32 uW at the typical library (OpenSTA's
* report_power on the routed design with its extracted parasitics, default activity; 26 uA at 1.2 V,
* most of it the flip-flops' clock pins). An estimate, steady rather than in clock-edge spikes, so that
* the whole-circuit benches count the logic in the vddd current: rppd 46 kohm (177 squares).
xrlogic vddd vss vss rppd w=1u l=17.7u b=9

* Input pins' load: input buffer gate and wire.
xcclk clk vss cparasitic c=5f
xcrst rst_n vss cparasitic c=5f
xcen en vss cparasitic c=5f
xcc3 code3 vss cparasitic c=5f
xcc2 code2 vss cparasitic c=5f
xcc1 code1 vss cparasitic c=5f
xcc0 code0 vss cparasitic c=5f
xcti4 trim_in4 vss cparasitic c=5f
xcti3 trim_in3 vss cparasitic c=5f
xcti2 trim_in2 vss cparasitic c=5f
xcti1 trim_in1 vss cparasitic c=5f
xcti0 trim_in0 vss cparasitic c=5f
xcvok vdd_ok vss cparasitic c=5f
xcilim ilim vss cparasitic c=5f
.ends ctrl_cosim
