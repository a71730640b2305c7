* noise: laser-current noise from 1 kHz to 10 MHz at the 25 uA code (row laser_noise, stretch), from .noise on
* the closed loop at its operating point. ngspice's devices are silent in transient and it has no periodic
* noise analysis: this is an estimate from .noise of the linearised loop, and says so. What it holds: the error
* amplifier, driver, softstart, sense resistor, laser and photodiode models, on transistors and kit resistors,
* closed as in the macro (the same loop as benches/loop_ac.sp, unbroken). What it leaves out: the bandgap's and
* the bias block's noise (ideal 5 uA bench currents and a 0.50 V source behind 15 kOhm, the tap's resistance,
* stand in for them) and the controller's clock.
* ild_noise_pct  integrated laser-current noise (rms) over 1 kHz..10 MHz / laser bias current * 100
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
Vref ref 0 0.5 ac 1
Rsrc ref vraw 15k
Xss vraw vset run runb 0 softstart
* the loop
Xea vdd 0 vset sense eaout ibea run runb t14 t13 t12 t11 t10 t9 t8 t7 t6 t5 t4 t3 t2 t1 t0 error_amp
Vinj gate eaout 0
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
let ibma = 1000 * i(vml)
set ibv = "$&ibma"
echo "ild_bias_ma = $&ibma"
noise v(xl.ij) vref dec 20 1k 10meg 1
setplot noise2
let n = onoise_total
let pct = 100 * n / $ibv
let nua = 1000 * n
echo "ild_noise_rms_ua = $&nua"
echo "ild_noise_pct = $&pct"
.endc
.end
