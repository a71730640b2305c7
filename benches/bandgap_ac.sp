bandgap amplifier loop gain, broken at vbp by two current-injection runs
* The loop: vbp -> cascoded PMOS mirror -> core nodes va, vb -> amplifier -> vbp. The bench cannot put a
* series source inside the cell, so it breaks the loop at vbp with two shunt runs on the same operating point:
*   run 1: vbp is held at an AC test voltage through a 1 F capacitor (DC untouched): the source's current is
*          i1 = Y*vt - i_ret, where Y is the local admittance at vbp (amplifier output with its Miller path,
*          mirror gates) and i_ret the current the amplifier returns through the loop;
*   run 2: the same with va and vb tied for AC by a 1 F capacitor, so the loop returns nothing: i2 = Y*vt.
* The open-loop return voltage is i_ret/Y, hence T = (i1 - i2)/i2 (T > 0 at DC is negative feedback).
* Loads as in the bandgap bench: vset_raw 20 pF, vref_sv 50 fF, izc into an hv NMOS diode; ib 5 uA; trim 16.
* Figures: pm_deg (180 + phase of T where |T| falls through 1), ugf_hz, t0_db (|T| at 1 Hz).
Vdd vdd 0 {vdd}
Vib vib 0 {vdd}
Iib vib ib 5u
V4 trim4 0 {vdd}
V3 trim3 0 0
V2 trim2 0 0
V1 trim1 0 0
V0 trim0 0 0
Vb4 trimb4 0 0
Vb3 trimb3 0 {vdd}
Vb2 trimb2 0 {vdd}
Vb1 trimb1 0 {vdd}
Vb0 trimb0 0 {vdd}
Xdut vdd 0 ib trim4 trim3 trim2 trim1 trim0 trimb4 trimb3 trimb2 trimb1 trimb0 vset_raw vref_sv bg_ok izc bandgap
Cset vset_raw 0 20p
Csv vref_sv 0 50f
Cok bg_ok 0 20f
XZL izc izc 0 0 sg13_hv_nmos w=2u l=4u
Vinj inj 0 dc 0 ac 1
Cinj inj xdut.vbp 1
Ckill xdut.va xdut.vb 1e-18
.nodeset v(xdut.va)=1.35 v(xdut.vb)=1.35 v(xdut.vbp)={vdd-1.0}
.control
ac dec 20 1 100meg
let i1 = i(vinj)
alter ckill 1
ac dec 20 1 100meg
let i2 = i(vinj)
let t = (ac1.i1 - i2) / i2
let tmag = abs(t)
let tph = 180 / pi * cph(t)
let t0 = 20 * log10(tmag[0])
meas ac ugf when tmag=1 fall=1
meas ac phu find tph when tmag=1 fall=1
let pm = 180 + phu
echo "pm_deg = $&pm"
echo "ugf_hz = $&ugf"
echo "t0_db = $&t0"
.endc
.end
