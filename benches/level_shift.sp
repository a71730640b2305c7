* level_shift: delays, static current and power-up state of level_shift, and level_down's delay
* Delay part: vdd and vddd at the corner; in from a vddd-level source (2 ns edges, 200 ohm), out loaded
* by 100 fF (the thermometer's and trim's switch gates and wire), outb by 20 fF.
vdd vdd 0 {vdd}
vddd vddd 0 {vddd}
vdut vdd vdd_dut 0
vdutd vddd vddd_dut 0
* one pulse: high 100-300 ns, low after (finite, so the long power-up run is not stepped by it)
vin in_s 0 PWL(0 0 100n 0 102n {vddd} 300n {vddd} 302n 0)
rin in_s in 200
xdut vdd_dut vddd_dut 0 in out outb level_shift
xlo out 0 cparasitic c=100f
xlob outb 0 cparasitic c=20f

* level_down: in at vdd levels (2 ns edges, 200 ohm), out into a logic input and wire (10 fF).
vdin din_s 0 PWL(0 0 100n 0 102n {vdd} 300n {vdd} 302n 0)
rdin din_s din 200
vdutdn vddd vddd_dn 0
xdn vddd_dn 0 din dout level_down
xldo dout 0 cparasitic c=10f

* Power-up cases, each its own instance:
*  pa: vdd ramps 0 -> vdd in 10 us with vddd still 0 (in 0)
*  pb: vdd ramps in 1 ms with vddd still 0 (in 0)
*  pc: vdd ramps in 10 us with vddd already up and in 0
*  pd: as pa, then vddd rises (10 us) at 20 us with in 0: out must stay low
vra vdda 0 PWL(0 0 10u {vdd})
vrb vddb 0 PWL(0 0 1m {vdd})
vrd vddd_d 0 PWL(0 0 20u 0 30u {vddd})
xpa vdda 0 0 0 pa_out pa_outb level_shift
xpb vddb 0 0 0 pb_out pb_outb level_shift
xpc vdda vddd 0 0 pc_out pc_outb level_shift
xpd vdda vddd_d 0 0 pd_out pd_outb level_shift
xlpa pa_out 0 cparasitic c=100f
xlpb pb_out 0 cparasitic c=100f
xlpc pc_out 0 cparasitic c=100f
xlpd pd_out 0 cparasitic c=100f

.control
save in out outb din dout vdut#branch vdutd#branch vdutdn#branch vdd vddd pa_out pb_out pc_out pd_out vdda vddb pa_outb
tran 0.02n 800n 0 0.1n
meas tran vdd_v find v(vdd) at=10n
meas tran vddd_v find v(vddd) at=10n
let vhl = vddd_v/2
let vhh = vdd_v/2
meas tran t_rise trig v(in) val=vhl rise=1 targ v(out) val=vhh rise=1
meas tran t_fall trig v(in) val=vhl fall=1 targ v(out) val=vhh fall=1
meas tran t_drise trig v(din) val=vhh rise=1 targ v(dout) val=vhl rise=1
meas tran t_dfall trig v(din) val=vhh fall=1 targ v(dout) val=vhl fall=1
* Static currents, averaged over the last 100 ns of each settled state (in high: 200-300 ns,
* in low: 400-500 ns; both supplies, level_down included).
meas tran i_hi_vdd avg i(vdut) from=200n to=300n
meas tran i_hi_vddd avg i(vdutd) from=200n to=300n
meas tran i_lo_vdd avg i(vdut) from=400n to=500n
meas tran i_lo_vddd avg i(vdutd) from=400n to=500n
meas tran i_hi_dn avg i(vdutdn) from=200n to=300n
meas tran i_lo_dn avg i(vdutdn) from=400n to=500n
meas tran out_hi find v(out) at=290n
meas tran out_lo find v(out) at=490n
let tpd_rise_ns = t_rise/1n
let tpd_fall_ns = t_fall/1n
let down_tpd_ns = max(t_drise, t_dfall)/1n
let i_hi = abs(i_hi_vdd) + abs(i_hi_vddd)
let i_lo = abs(i_lo_vdd) + abs(i_lo_vddd)
let idd_static_na = max(i_hi, i_lo)/1n
let dn_static_na = max(abs(i_hi_dn), abs(i_lo_dn))/1n
echo "tpd_rise_ns = $&tpd_rise_ns"
echo "tpd_fall_ns = $&tpd_fall_ns"
echo "down_tpd_ns = $&down_tpd_ns"
echo "idd_static_na = $&idd_static_na"
echo "down_idd_static_na = $&dn_static_na"
echo "out_high_v = $&out_hi"
echo "out_low_v = $&out_lo"
tran 10n 1.05m 0 200n
meas tran pa_v find v(pa_out) at=40u
meas tran pa_max max v(pa_out) from=0 to=40u
meas tran pc_max max v(pc_out) from=0 to=40u
meas tran pd_max max v(pd_out) from=0 to=40u
meas tran pb_max max v(pb_out) from=0 to=1.05m
meas tran pa_outb_v find v(pa_outb) at=40u
let powerup_out_v = max(max(pa_max, pb_max), max(pc_max, pd_max))
echo "powerup_out_v = $&powerup_out_v"
echo "powerup_outb_v = $&pa_outb_v"
.endc
.end
