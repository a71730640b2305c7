* error_amp_ol bench: the error amplifier's own open-loop response with the sink gate as its load.
* DC: the whole loop sets the operating point (driver, vcsel and photodiode models, sense_dac); sense reaches
* inn through 1 MH and inn is held to AC ground by 1 F, so AC and fast transients see the amplifier alone,
* driving the driver's gate (3150 um sink, clamp replica, hold switch). Review R2, R3, R4.
* .param setcode (default 0): t[i] = vdd for i < setcode.
* Prints: a0_db (gain at 10 Hz), gbw_hz (unity-gain frequency), p2_hz (where the phase reaches -135 deg,
*   the second pole's effect with the zero counted), zero_hz and zero_sign (+1 left half-plane, -1 right) of
*   the nulling zero 1/(Cc (Rz - 1/gm2)) from the operating point of Mz and M6 (Cc nominal 20 pF),
*   rz_gm2 (Rz * gm2, >= 1.5 wanted), slew_v_per_us (largest dV/dt of out after inp steps from 0.50 V to
*   0.70 V, the top of the input range, in 20 ns; the degenerated pair stays linear there, so this is Gm * 0.2 V
*   / Cc, not I_tail / Cc), idd_ua (amplifier supply current with its 5 uA ib).
.param setcode=0
.param izcv = {5u*260/rsh_rppd}
Vdd vdd 0 {vdd}
Vddea vddea 0 {vdd}
Iibea 0 ibea 5u
Iibdr 0 ibdr 5u
Iizr izcr 0 {izcv}
XPz1 izcr izcr vdd vdd sg13_hv_pmos w=4u l=2u
XPz2 izc izcr vdd vdd sg13_hv_pmos w=4u l=2u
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
* input: vset 0.50 V through 15 kOhm with the step for the slew test, and the AC source
Vref ref 0 dc 0.5 pwl(0 0.5 5u 0.5 5.02u 0.7)
Rsrc ref vsrc 15k
Vac inp vsrc dc 0 ac 1
Xea vddea 0 inp inn out ibea run runb t14 t13 t12 t11 t10 t9 t8 t7 t6 t5 t4 t3 t2 t1 t0 error_amp
Xdr vdd ld out 0 ibdr izc run runb ilim driver
Vml vdd la 0
Xl la ld light vcsel
Xpd vdd pd_a light photodiode
Xsd pd_a sense vdd 0 t14 t13 t12 t11 t10 t9 t8 t7 t6 t5 t4 t3 t2 t1 t0 sense_dac
* amplifier input load on sense (its inn line), then the DC-only feedback to inn
Csin sense 0 40f
Lbrk sense inn 1Meg
Cbrk inn 0 1
.include $ROOT/benches/models/vcsel.sp
.include $ROOT/benches/models/photodiode.sp
.nodeset v(out)=0.65 v(sense)=0.5 v(inn)=0.5
* rshunt: 10 GOhm from every node to ground (<= 0.36 nA a node) lets the operating point converge
.options rshunt=1e10
.control
op
let idd = -i(vddea) * 1e6 + 5
echo "idd_ua = $&idd"
let rz = 1 / @n.xea.xmz.nsg13_hv_pmos[gds]
let gm2 = @n.xea.xm6.nsg13_hv_nmos[gm]
let rzg = rz * gm2
echo "rz_gm2 = $&rzg"
let den = 20e-12 * (rz - 1 / gm2)
let zf = 1 / (2 * pi * abs(den))
let zs = den / abs(den)
echo "zero_hz = $&zf"
echo "zero_sign = $&zs"
ac dec 40 1 100Meg
let adb = db(v(out))
let aph = 180 / pi * cph(v(out))
meas ac a0_db find adb at=10
meas ac gbw_hz when adb=0 fall=1
meas ac p2_hz when aph=-135 fall=1
tran 5n 8u
let dvdt = deriv(v(out))
meas tran sr max dvdt from=5u to=8u
let slew = sr / 1e6
echo "slew_v_per_us = $&slew"
.endc
.end
