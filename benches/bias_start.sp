bias start-up: VDD from 0 V in {ramp_us} us, settled ib_bg against a separately forced operating point
* The supply rises from 0 V to {vdd} in ramp_us microseconds and holds for 100 us more; every output feeds a
* bench hv NMOS diode like the receiving blocks' (w=5u l=2u, about 0.8 V at 5 uA). The reference is an .op of
* the same circuit at full vdd with .nodeset on the core's right state; it is never the end of the same run.
.param tr_s={ramp_us*1e-6}
.param tstop_s={ramp_us*1e-6 + 100e-6}
.param tmax_s={ramp_us*1e-6/200 + 0.05e-6}
.csparam tstop_s={tstop_s}
.csparam tmax_s={tmax_s}
.csparam vdd_v={vdd}
Vdd vdd 0 dc {vdd} pwl(0 0 {tr_s} {vdd})
Xdut vdd 0 ib_bg ib_ea ib_sv ib_dr bias_ok bias
Vm1 ib_bg l1 0
XL1 l1 l1 0 0 sg13_hv_nmos w=5u l=2u
Vm2 ib_ea l2 0
XL2 l2 l2 0 0 sg13_hv_nmos w=5u l=2u
Vm3 ib_sv l3 0
XL3 l3 l3 0 0 sg13_hv_nmos w=5u l=2u
Vm4 ib_dr l4 0
XL4 l4 l4 0 0 sg13_hv_nmos w=5u l=2u
Cok bias_ok 0 50f
* the core's right state, for the forced operating point only
.nodeset v(xdut.nb)=0.7 v(xdut.pg)={vdd-0.95} v(xdut.su)=0.02
.control
op
let iop = i(vm1)
let pgop = v(xdut.pg)
tran $&tmax_s $&tstop_s 0 $&tmax_s uic
meas tran iend find i(vm1) at=$&tstop_s
meas tran okend find v(bias_ok) at=$&tstop_s
meas tran iddend find i(vdd) at=$&tstop_s
meas tran io2 find i(vm2) at=$&tstop_s
meas tran io3 find i(vm3) at=$&tstop_s
meas tran io4 find i(vm4) at=$&tstop_s
let okrel = v(bias_ok) - 0.5 * v(vdd)
meas tran vdd_at_ok find v(vdd) when okrel=0 rise=last
let ratio = iend / op1.iop
let ib_ua = iend * 1e6
let iop_ua = op1.iop * 1e6
let core_ua = (-iddend - iend - io2 - io3 - io4) * 1e6
let ratio_dev_ppm = (ratio - 1) * 1e6
echo "ratio = $&ratio"
echo "ratio_dev_ppm = $&ratio_dev_ppm"
echo "ib_ua = $&ib_ua"
echo "ib_op_ua = $&iop_ua"
echo "bias_ok_v = $&okend"
echo "bias_ok_vdd_v = $&vdd_at_ok"
echo "core_ua = $&core_ua"
.endc
.end
