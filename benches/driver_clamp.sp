* driver_clamp bench (second-review case 2; review R4, R5): the loop driven into the clamp at each corner.
* Copy 1, the whole loop with the photodiode open (its light input grounded: no photocurrent reaches pd_a),
*   so sense stays at 0 and the error amplifier (inp = vset = 0.50 V through 15 kOhm and the softstart)
*   pushes the sink gate up until the replica clamp holds it. run is low until 2 us (gate hold), then rises.
*   ihold_ma: laser current with run low (1.5-1.9 us); iclamp_ma: laser current held by the clamp (36-40 us);
*   ipeak_ma: the highest laser current after run rises (R5: <= 20 mA); ilim_v: ilim while clamped.
* Copy 2, the driver alone with its drain on a voltage source: the gate is found that carries 15 mA at
*   VDS 1.5 V, then the drain is swept down: vds_15ma_v is the total sink VDS (cascode + main) at which the
*   current has fallen 2 % (to 14.7 mA), i.e. the headroom the sink needs at 15 mA.
* ib: 5 uA into each cell; izc: 5 uA x 260/Rsh through a PMOS mirror (the bandgap's output leg).
.param izcv = {5u*260/rsh_rppd}
Vdd vdd 0 {vdd}
Iibea 0 ibea 5u
Iibdr 0 ibdr 5u
Iizr izcr 0 {izcv}
XPz1 izcr izcr vdd vdd sg13_hv_pmos w=4u l=2u
XPz2 izc izcr vdd vdd sg13_hv_pmos w=4u l=2u
* run/runb from the level shifters: 2 ns edges through 1 kOhm; code 0 (t all low)
Vrun runs 0 pwl(0 0 2u 0 2.002u {vdd})
Vrunb runbs 0 pwl(0 {vdd} 2u {vdd} 2.002u 0)
Rrun runs run 1k
Rrunb runbs runb 1k
Vt tlo 0 0
Vref ref 0 0.5
Rsrc ref vraw 15k
Xss vraw vset run runb 0 softstart
Xea vdd 0 vset sense gate ibea run runb tlo tlo tlo tlo tlo tlo tlo tlo tlo tlo tlo tlo tlo tlo tlo error_amp
Xdr vdd ld gate 0 ibdr izc run runb ilim driver
Vml vdd la 0
Xl la ld light vcsel
Vdark nolight 0 0
Xpd vdd pd_a nolight photodiode
Xsd pd_a sense vdd 0 tlo tlo tlo tlo tlo tlo tlo tlo tlo tlo tlo tlo tlo tlo tlo sense_dac
* ilim load: a level shifter's input gate and its wire, estimated
Cilim ilim 0 20f
* copy 2: driver alone, drain on a source, gate on a source (run high)
Iibd2 0 ibd2 5u
Iizr2 izcr2 0 {izcv}
XPz3 izcr2 izcr2 vdd vdd sg13_hv_pmos w=4u l=2u
XPz4 izc2 izcr2 vdd vdd sg13_hv_pmos w=4u l=2u
Vrun2 run2 0 {vdd}
Vrunb2 runb2 0 0
Vg2 g2 0 0.75
Vd2 d2 0 1.5
Xdr2 vdd d2 g2 0 ibd2 izc2 run2 runb2 ilim2 driver
.include $ROOT/benches/models/vcsel.sp
.include $ROOT/benches/models/photodiode.sp
.options rshunt=1e10
.control
dc vg2 0.4 1.1 0.002
let id2 = -i(vd2)
meas dc vg15 when id2=15m
alter vg2 dc = $&vg15
dc vd2 1.5 0.05 -0.005
let id3 = -i(vd2)
meas dc vds_15ma_v when id3=14.7m fall=1
tran 10n 40u
let ild = i(vml) * 1000
meas tran ihold_ma avg ild from=1.5u to=1.9u
meas tran iclamp_ma avg ild from=36u to=40u
meas tran ipeak_ma max ild from=2u to=40u
meas tran ilim_v avg v(ilim) from=36u to=40u
meas tran gate_v avg v(gate) from=36u to=40u
.endc
.end
