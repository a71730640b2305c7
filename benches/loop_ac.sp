* loop_ac bench: APC loop gain on transistors, broken at the error amplifier's output (Middlebrook double
* injection: a series voltage source and a shunt current source at the sink gate; both keep the DC operating
* point and the gate load on the amplifier). Row loop_phase_margin; review R2, R3.
* Loop: error_amp -> driver -> vcsel model -> photodiode model -> sense_dac -> error_amp inn.
* vset: 0.50 V through 15 kOhm (the bandgap tap) and the softstart cell. ib: 5 uA into each cell; izc: 5 uA x
* 260/Rsh from a PMOS mirror (the bandgap's output leg), Rsh from the corner's rppd sheet resistance.
* .param setcode (default 0): t[i] = vdd for i < setcode. Prints pm_deg, ugf_hz, gm_db (gain margin, dB),
* and the operating point: ild_ma, sense_v, gate_v.
.param setcode=0
.param izcv = {5u*260/rsh_rppd}
Vdd vdd 0 {vdd}
* bias currents (bias block and bandgap are separate cells; benches feed them as currents)
Iibea 0 ibea 5u
Iibdr 0 ibdr 5u
Iizr izcr 0 {izcv}
XPz1 izcr izcr vdd vdd sg13_hv_pmos w=4u l=2u
XPz2 izc izcr vdd vdd sg13_hv_pmos w=4u l=2u
* controls (3.3 V levels from the shifters)
Vrun run 0 {vdd}
Vrunb runb 0 0
Vt0 t0 0 {setcode > 0 ? vdd : 0}
Vt1 t1 0 {setcode > 1 ? vdd : 0}
Vt2 t2 0 {setcode > 2 ? vdd : 0}
Vt3 t3 0 {setcode > 3 ? vdd : 0}
Vt4 t4 0 {setcode > 4 ? vdd : 0}
Vt5 t5 0 {setcode > 5 ? vdd : 0}
Vt6 t6 0 {setcode > 6 ? vdd : 0}
Vt7 t7 0 {setcode > 7 ? vdd : 0}
Vt8 t8 0 {setcode > 8 ? vdd : 0}
Vt9 t9 0 {setcode > 9 ? vdd : 0}
Vt10 t10 0 {setcode > 10 ? vdd : 0}
Vt11 t11 0 {setcode > 11 ? vdd : 0}
Vt12 t12 0 {setcode > 12 ? vdd : 0}
Vt13 t13 0 {setcode > 13 ? vdd : 0}
Vt14 t14 0 {setcode > 14 ? vdd : 0}
* reference path: 0.50 V, 15 kOhm tap resistance, softstart
Vref ref 0 0.5
Rsrc ref vraw 15k
Xss vraw vset run runb 0 softstart
* the loop
Xea vdd 0 vset sense eaout ibea run runb t14 t13 t12 t11 t10 t9 t8 t7 t6 t5 t4 t3 t2 t1 t0 error_amp
Vinj gate eaout dc 0 ac 1
Iinj 0 gate dc 0 ac 0
Xdr vdd ld gate 0 ibdr izc run runb ilim driver
Vml vdd la 0
Xl la ld light vcsel
Xpd vdd pd_a light photodiode
Xsd pd_a sense vdd 0 t14 t13 t12 t11 t10 t9 t8 t7 t6 t5 t4 t3 t2 t1 t0 sense_dac
.include $ROOT/benches/models/vcsel.sp
.include $ROOT/benches/models/photodiode.sp
.nodeset v(gate)=0.65 v(eaout)=0.65 v(sense)=0.5
* rshunt: 10 GOhm from every node to ground (<= 0.36 nA a node) lets the operating point converge at every
* corner (floating Miller node, sharp laser knee); negligible against the loop's uA currents
.options rshunt=1e10
.control
op
let ild = i(vml) * 1000
let vsen = v(sense)
let vgat = v(gate)
echo "ild_ma = $&ild"
echo "sense_v = $&vsen"
echo "gate_v = $&vgat"
ac dec 40 1k 100Meg
alter @vinj[acmag] = 0
alter @iinj[acmag] = 1
ac dec 40 1k 100Meg
let tv = -ac1.v(eaout) / ac1.v(gate)
let ti = i(vinj) / (1 - i(vinj))
let tl = (tv * ti - 1) / (tv + ti + 2)
let tdb = db(tl)
let tph = 180 / pi * cph(tl)
meas ac ugf_hz when tdb=0 fall=1
meas ac phu find tph at=ugf_hz
let pm = 180 + phu
echo "pm_deg = $&pm"
meas ac f180 when tph=-180 fall=1
meas ac gmag find tdb at=f180
let gm = -gmag
echo "gm_db = $&gm"
meas ac t0db find tdb at=1k
let tvdb = db(tv)
let tvph = 180 / pi * cph(tv)
meas ac ugf_tv_hz when tvdb=0 fall=1
meas ac ph_tv_deg find tvph at=ugf_tv_hz
.endc
.end
