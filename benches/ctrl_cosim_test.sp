* ctrl_cosim_test: apc_ctrl in d_cosim through its bridges: power-up, en, a code change, ilim held
.include include/ctrl_cosim.sp

* Logic supply and the bench's drivers: each input through 100 ohm with 2 ns edges.
vddd vddd 0 {vddd}
vclk clk_s 0 PULSE(0 {vddd} 50n 2n 2n 48n 100n)
rclk clk_s clk 100
vrst rst_s 0 PWL(0 0 300n 0 302n {vddd})
rrst rst_s rst_n 100
ven en_s 0 PWL(0 0 500n 0 502n {vddd} 27u {vddd} 27.002u 0 28u 0 28.002u {vddd})
ren en_s en 100
* code 7 (0111) until 3 us, then 12 (1100)
vc3 c3_s 0 PWL(0 0 3u 0 3.002u {vddd})
rc3 c3_s code3 100
vc2 c2_s 0 {vddd}
rc2 c2_s code2 100
vc1 c1_s 0 PWL(0 {vddd} 3u {vddd} 3.002u 0)
rc1 c1_s code1 100
vc0 c0_s 0 PWL(0 {vddd} 3u {vddd} 3.002u 0)
rc0 c0_s code0 100
* trim_in = 10110 (22)
vti4 trim_in4 0 {vddd}
vti3 trim_in3 0 0
vti2 trim_in2 0 {vddd}
vti1 trim_in1 0 {vddd}
vti0 trim_in0 0 0
* vdd_ok from the supervisor's level-down shifter rises at 1 us; ilim held from 16 us to 25 us
vvok vok_s 0 PWL(0 0 1u 0 1.002u {vddd})
rvok vok_s vdd_ok 1k
vilim ilim_s 0 PWL(0 0 16u 0 16.002u {vddd} 25u {vddd} 25.002u 0)
rilim ilim_s ilim 1k

xctrl vddd 0 clk rst_n en code3 code2 code1 code0 trim_in4 trim_in3 trim_in2 trim_in1 trim_in0
+ vdd_ok ilim t14 t13 t12 t11 t10 t9 t8 t7 t6 t5 t4 t3 t2 t1 t0 drv_en tr4 tr3 tr2 tr1 tr0
+ ready fault ctrl_cosim

* Each output loaded as in the macro: a level shifter's input and its wire (about 20 fF).
xl14 t14 0 cparasitic c=20f
xl11 t11 0 cparasitic c=20f
xl7 t7 0 cparasitic c=20f
xl6 t6 0 cparasitic c=20f
xl0 t0 0 cparasitic c=20f
xldrv drv_en 0 cparasitic c=20f
xlr ready 0 cparasitic c=20f
xlf fault 0 cparasitic c=20f
xltr4 tr4 0 cparasitic c=20f

.options method=gear
.control
save vddd vddd#branch clk t14 t11 t7 t6 t0 drv_en ready fault tr4 tr3 tr0
tran 1n 30u 0 2n
meas tran vddd_v find v(vddd) at=1u
let vh = vddd_v/2
let v10 = 0.1*vddd_v
let v90 = 0.9*vddd_v
meas tran v_t6_entry find v(t6) at=2.5u
meas tran v_t7_entry find v(t7) at=2.5u
meas tran t_drv_on when v(drv_en)=vh rise=1
meas tran t_step11 when v(t11)=vh rise=1
meas tran t_ready when v(ready)=vh rise=1
meas tran t_fault when v(fault)=vh rise=1
meas tran t_drv_off when v(drv_en)=vh fall=1
meas tran t_fault_clear when v(fault)=vh fall=1
meas tran v_trim4 find v(tr4) at=2u
meas tran v_trim0 find v(tr0) at=2u
meas tran drv_rise_ns trig v(drv_en) val=v10 rise=1 targ v(drv_en) val=v90 rise=1
echo "entry_t6_v = $&v_t6_entry"
echo "entry_t7_v = $&v_t7_entry"
let drv_on_us = (t_drv_on - 1u)/1u
let step_us = (t_step11 - 3u)/1u
let ready_us = (t_ready - 3u)/1u
let fault_clocks = (t_fault - 16u)/100n
let off_after_fault_ns = (t_drv_off - t_fault)/1n
let clear_us = (t_fault_clear - 27u)/1u
let rise_ns = drv_rise_ns/1n
echo "drv_on_after_vdd_ok_us = $&drv_on_us"
echo "code_step_7_to_12_us = $&step_us"
echo "ready_after_last_step_us = $&ready_us"
echo "fault_after_ilim_clocks = $&fault_clocks"
echo "drv_off_after_fault_ns = $&off_after_fault_ns"
echo "fault_clear_after_en_low_us = $&clear_us"
echo "trim4_v = $&v_trim4"
echo "trim0_v = $&v_trim0"
echo "out_rise_ns = $&rise_ns"
meas tran i_logic avg i(vddd) from=5u to=10u
let logic_idd_ua = abs(i_logic)/1u
echo "logic_idd_ua = $&logic_idd_ua"
.endc
.end
