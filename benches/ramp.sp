* ramp: 10 us supply ramp from 0, whole circuit with its controller, at the highest trim code (31: the latest
* vset, architecture "Budgets, supply ramp"), 40 us (rows ramp_settling, ramp_overshoot, npn_vce,
* supply_current; at setcode 0 and 15). Also prints the timeline of design review R1/R4: VDD when vdd_ok rose,
* the times of vdd_ok, run and first light (10 % of the final monitor current), and the 1 % band's entry.
* settle_err_pct  worst |I_mon / I_final - 1| from 20 us to 40 us, I_final = mean over 38..40 us
* ild_peak_pct    peak laser current over the whole run / its final value (mean over 38..40 us)
* vce_max_v       highest collector-emitter voltage of any npn13G2 over the whole run
* idd_ua          vdd + vddd current of the macro and its logic, laser and photodiode excluded, mean over 38..40 us;
*                 the controller's own current is the estimate that include/ctrl_cosim.sp draws from vddd (from
*                 OpenROAD's power report of the routed controller), since d_cosim draws none
.param setcode=0
.param tramp=10u trimcode=31 pd_open=0
.param code_a={setcode} code_b={setcode} code_c={setcode} t_b=100u t_c=200u
.include include/apc_tb.sp
.include include/codes3.sp
.control
save light vdd vdd_s vld#branch vdd#branch vpd#branch vddd#branch vdd_ok xapc.run drv_en
save xapc.vset xapc.gate xapc.vset_raw
* every npn13G2's collector and emitter (the bandgap's two stacks, cells/bandgap.sp)
save xapc.xbg.va xapc.xbg.ma xapc.xbg.xb xapc.xbg.mb
tran 5n 40u 0 20n
meas tran ifin avg v(light) from=38u to=40u
meas tran ildfin avg i(vld) from=38u to=40u
meas tran ildpk max i(vld) from=0 to=40u
let dev = abs(v(light) / ifin - 1) * 100
meas tran settle max dev from=20u to=40u
let pk = 100 * ildpk / ildfin
* macro current: the rail's current less the laser's and the photodiode's (all meters read into the board)
let imacro = -i(vdd) - i(vld) - i(vpd)
meas tran ivdd avg imacro from=38u to=40u
meas tran ivddd avg i(vddd) from=38u to=40u
let idd = 1e6 * (ivdd - ivddd)
let vce = max(max(v(xapc.xbg.va) - v(xapc.xbg.ma), v(xapc.xbg.ma)), max(v(xapc.xbg.xb) - v(xapc.xbg.mb), v(xapc.xbg.mb)))
meas tran vcemax max vce from=0 to=40u
echo "settle_err_pct = $&settle"
echo "ild_peak_pct = $&pk"
echo "vce_max_v = $&vcemax"
echo "idd_ua = $&idd"
let ifin_ua = 1000 * ifin
echo "imon_final_ua = $&ifin_ua"
* timeline (design review R1, R4)
meas tran t_vddok when v(vdd_ok)=0.5 rise=1
meas tran vdd_at_vddok find v(vdd) when v(vdd_ok)=0.5 rise=1
meas tran t_run when v(xapc.run)=1.5 rise=1
let lt = 0.1 * ifin
meas tran t_light when v(light)=lt rise=1
let inband = dev > 1
meas tran t_band when inband=0.5 fall=last
let t1 = 1e6 * t_vddok
let t2 = 1e6 * t_run
let t3 = 1e6 * t_light
echo "t_vdd_ok_us = $&t1"
echo "vdd_at_vdd_ok_v = $&vdd_at_vddok"
echo "t_run_us = $&t2"
echo "t_first_light_us = $&t3"
let t4 = 1e6 * t_band
echo "t_band_1pct_us = $&t4"
.endc
.end
