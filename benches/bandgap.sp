bandgap core at trim 16 over -40..85 C, and its 32 trim codes at 27 C
* The core alone with its real loads: vset_raw into a 20 pF softstart-like capacitor, vref_sv into a comparator
* gate (50 fF), izc into an hv NMOS diode like the driver's clamp replica (about 0.9 V), bg_ok into a gate.
* ib is 5 uA from its own supply pin, so idd_ua is the bandgap's own vdd current (izc included).
* The trim bits come from a code source through 1 kohm, at 3.3 V logic levels as from the level shifters.
* Figures: drift_ppm (box method, trim 16, -40..85 C in 5 C steps: (max - min) / (mean * 125 C)), vset_v
* (27 C, trim 16), vref_sv_v, izc_ua (27 C), izc_tc_pct (largest deviation of izc from its 27 C value over
* -40..85 C, %), izc_span_pct (max - min over the range, % of the 27 C value), step_max_pct and step_min_pct
* (largest and smallest step between adjacent codes over all 32, % of the lower tap), idd_ua (27 C, trim 16).
Vdd vdd 0 {vdd}
Vib vib 0 {vdd}
Iib vib ib 5u
Vcode code 0 16
Bc4 c4 0 V = {vdd} * (floor((v(code)+0.5)/16) - 2*floor((v(code)+0.5)/32))
Bc3 c3 0 V = {vdd} * (floor((v(code)+0.5)/8) - 2*floor((v(code)+0.5)/16))
Bc2 c2 0 V = {vdd} * (floor((v(code)+0.5)/4) - 2*floor((v(code)+0.5)/8))
Bc1 c1 0 V = {vdd} * (floor((v(code)+0.5)/2) - 2*floor((v(code)+0.5)/4))
Bc0 c0 0 V = {vdd} * (floor(v(code)+0.5) - 2*floor((v(code)+0.5)/2))
Rt4 c4 trim4 1k
Rt3 c3 trim3 1k
Rt2 c2 trim2 1k
Rt1 c1 trim1 1k
Rt0 c0 trim0 1k
Bcb4 cb4 0 V = {vdd} - v(c4)
Bcb3 cb3 0 V = {vdd} - v(c3)
Bcb2 cb2 0 V = {vdd} - v(c2)
Bcb1 cb1 0 V = {vdd} - v(c1)
Bcb0 cb0 0 V = {vdd} - v(c0)
Rtb4 cb4 trimb4 1k
Rtb3 cb3 trimb3 1k
Rtb2 cb2 trimb2 1k
Rtb1 cb1 trimb1 1k
Rtb0 cb0 trimb0 1k
Xdut vdd 0 ib trim4 trim3 trim2 trim1 trim0 trimb4 trimb3 trimb2 trimb1 trimb0 vset_raw vref_sv bg_ok izc bandgap
Cset vset_raw 0 20p
Csv vref_sv 0 50f
Cok bg_ok 0 20f
Vmz izc zl 0
XZL zl zl 0 0 sg13_hv_nmos w=2u l=4u
.nodeset v(xdut.va)=1.35 v(xdut.vb)=1.35 v(xdut.vbp)={vdd-1.0}
.control
* 32 codes at 27 C
dc vcode 0 31 1 temp 27 27 1
let vsc = v(vset_raw)
let stp = 100 * (vsc[1,31] / vsc[0,30] - 1)
let step_max = vecmax(abs(stp))
let step_min = vecmin(stp)
let vset16 = vsc[16]
let vref16 = v(vref_sv)[16]
let izc16 = i(vmz)[16] * 1e6
let idd16 = -i(vdd)[16] * 1e6
let ok16 = v(bg_ok)[16]
* trim 16 over temperature
dc temp -40 85 5
let vst = v(vset_raw)
let drift = (vecmax(vst) - vecmin(vst)) / (mean(vst) * 125) * 1e6
let izt = i(vmz) * 1e6
let izdev = 100 * vecmax(abs(izt / dc1.izc16 - 1))
let izspan = 100 * (vecmax(izt) - vecmin(izt)) / dc1.izc16
let vrt = v(vref_sv)
let vref_drift = (vecmax(vrt) - vecmin(vrt)) / (mean(vrt) * 125) * 1e6
let okmin = vecmin(v(bg_ok))
echo "drift_ppm = $&drift"
echo "vset_v = $&dc1.vset16"
echo "vref_sv_v = $&dc1.vref16"
echo "vref_sv_drift_ppm = $&vref_drift"
echo "izc_ua = $&dc1.izc16"
echo "izc_tc_pct = $&izdev"
echo "izc_span_pct = $&izspan"
echo "step_max_pct = $&dc1.step_max"
echo "step_min_pct = $&dc1.step_min"
echo "idd_ua = $&dc1.idd16"
echo "bg_ok_v = $&dc1.ok16"
echo "bg_ok_min_over_temp_v = $&okmin"
.endc
.end
