* open_pd: design review R5. The photodiode's anode is cut from pd_a (pd_open = 1) with the whole circuit and
* its controller at code 15: the loop sees no light, the amplifier drives the gate up, the driver's replica
* clamp holds the sink, ilim reaches the controller, which drops drv_en after 64 clocks (fault, latched).
* ild_peak_ma  highest laser current over the run
* t_off_us     from ilim's last rise (the clamp acting; an earlier glitch at power-up is not the clamp) to the
*              laser current falling below 0.3 mA (below the lowest threshold)
* fault_v      the controller's fault pin at the end
.param tramp=2u trimcode=16 pd_open=1
.param code_a=15 code_b=15 code_c=15 t_b=100u t_c=200u
.include include/apc_tb.sp
.include include/codes3.sp
.control
save light vld#branch vdd_ok ilim drv_en fault xapc.gate xapc.run
tran 5n 25u 0 20n
meas tran ildpk max i(vld) from=0 to=25u
meas tran t_ilim when v(ilim)=0.5 rise=last
meas tran t_off when i(vld)=0.3m fall=last
meas tran fltv find v(fault) at=25u
let pk = 1000 * ildpk
let toff = 1e6 * (t_off - t_ilim)
echo "ild_peak_ma = $&pk"
echo "t_off_us = $&toff"
echo "fault_v = $&fltv"
.endc
.end
