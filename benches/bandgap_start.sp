bandgap start-up from zero with the bias block as its feed, amplifier offset of both signs
* VDD rises from 0 V to {vdd} in ramp_us microseconds and holds for 200 us more; the bias block feeds ib and
* its other outputs feed hv NMOS diodes like their receiving blocks. Trim 16: trim4 and trimb3..0 follow VDD
* through 1 kohm (as from level shifters on the same supply), the others sit at 0 V.
* The amplifier gets an input offset of +10 mV, then -10 mV (delvto of input device XMA1): one sign helps the
* zero-current state, the other fights it (second-review case 3). For each sign the settled vset comes from a
* separately forced operating point (an .op with .nodeset on the right state at full VDD, same offset), never
* from the end of the same run.
* Figures: ratio (vset_raw at the end over the forced value, the worse of both signs), ratio_dev_ppm (its
* deviation from 1 in ppm), ratio_pos, ratio_neg,
* bg_ok_v (bg_ok at the end, worse sign), bg_ok_vdd_v (VDD at its last rising crossing of half VDD, later sign),
* vset_op_pos_v, vset_op_neg_v.
.param tr_s={ramp_us*1e-6}
.param tstop_s={ramp_us*1e-6 + 200e-6}
* the step is held to ramp/10000 + 20 ns: with 2.5 us or 0.55 us steps on the 1000 us ramp ngspice stalled
* ('timestep too small' in XQA1) at the instant the bias block kicks on
.param tmax_s={ramp_us*1e-6/10000 + 0.02e-6}
.csparam tstop_s={tstop_s}
.csparam tmax_s={tmax_s}
Vdd vdd 0 dc {vdd} pwl(0 0 {tr_s} {vdd})
Xb vdd 0 ib ib_ea ib_sv ib_dr bias_ok bias
XL2 ib_ea ib_ea 0 0 sg13_hv_nmos w=5u l=2u
XL3 ib_sv ib_sv 0 0 sg13_hv_nmos w=5u l=2u
XL4 ib_dr ib_dr 0 0 sg13_hv_nmos w=5u l=2u
Rt4 vdd trim4 1k
Rt3 0 trim3 1k
Rt2 0 trim2 1k
Rt1 0 trim1 1k
Rt0 0 trim0 1k
Rb4 0 trimb4 1k
Rb3 vdd trimb3 1k
Rb2 vdd trimb2 1k
Rb1 vdd trimb1 1k
Rb0 vdd trimb0 1k
Xdut vdd 0 ib trim4 trim3 trim2 trim1 trim0 trimb4 trimb3 trimb2 trimb1 trimb0 vset_raw vref_sv bg_ok izc bandgap
Cset vset_raw 0 20p
Csv vref_sv 0 50f
Cok bg_ok 0 20f
XZL izc izc 0 0 sg13_hv_nmos w=2u l=4u
* the right state, for the forced operating points only
.nodeset v(xb.nb)=0.7 v(xb.pg)={vdd-0.95} v(xb.su)=0.02 v(xdut.va)=1.35 v(xdut.vb)=1.35 v(xdut.vbp)={vdd-1.0}
.control
* +10 mV
alter @n.xdut.xma1.nsg13_hv_nmos[delvto]=0.01
op
let vop_p = v(vset_raw)
let vaop_p = v(xdut.va)
tran $&tmax_s $&tstop_s 0 $&tmax_s
meas tran vend_p find v(vset_raw) at=$&tstop_s
meas tran ok_p find v(bg_ok) at=$&tstop_s
let okrel = v(bg_ok) - 0.5 * v(vdd)
meas tran okvdd_p find v(vdd) when okrel=0 rise=last
* -10 mV
alter @n.xdut.xma1.nsg13_hv_nmos[delvto]=-0.01
op
let vop_n = v(vset_raw)
let vaop_n = v(xdut.va)
tran $&tmax_s $&tstop_s 0 $&tmax_s
meas tran vend_n find v(vset_raw) at=$&tstop_s
meas tran ok_n find v(bg_ok) at=$&tstop_s
let okrel = v(bg_ok) - 0.5 * v(vdd)
meas tran okvdd_n find v(vdd) when okrel=0 rise=last
* both signs
let rp = tran1.vend_p / op1.vop_p
let rn = vend_n / op2.vop_n
let ratio = rp
let okw = tran1.ok_p
if abs(rn - 1) > abs(rp - 1)
  let ratio = rn
end
if ok_n < okw
  let okw = ok_n
end
let okvdd = okvdd_n
if tran1.okvdd_p > okvdd
  let okvdd = tran1.okvdd_p
end
let vopp = op1.vop_p
let vopn = op2.vop_n
let vap = op1.vaop_p
let van = op2.vaop_n
let ratio_dev_ppm = (ratio - 1) * 1e6
echo "ratio = $&ratio"
echo "ratio_dev_ppm = $&ratio_dev_ppm"
echo "ratio_pos = $&rp"
echo "ratio_neg = $&rn"
echo "bg_ok_v = $&okw"
echo "bg_ok_vdd_v = $&okvdd"
echo "vset_op_pos_v = $&vopp"
echo "vset_op_neg_v = $&vopn"
echo "va_op_pos_v = $&vap"
echo "va_op_neg_v = $&van"
.endc
.end
