* sense_dac bench: sense voltage at every code's setpoint current
* at the corner's temperature. Prints sense_v_c<k> (V at 25 uA*(k+1)) and ratio_err_pct
* (worst |V(k)/V(7) - 1| over the 16 codes: the code ratio against the 200 uA trim point).
.param setcode=0
Vdd vdd 0 {vdd}
Ipd 0 pd 25u
Xdut pd sense vdd 0 t14 t13 t12 t11 t10 t9 t8 t7 t6 t5 t4 t3 t2 t1 t0 sense_dac
Vt0 t0 0 0
Vt1 t1 0 0
Vt2 t2 0 0
Vt3 t3 0 0
Vt4 t4 0 0
Vt5 t5 0 0
Vt6 t6 0 0
Vt7 t7 0 0
Vt8 t8 0 0
Vt9 t9 0 0
Vt10 t10 0 0
Vt11 t11 0 0
Vt12 t12 0 0
Vt13 t13 0 0
Vt14 t14 0 0
.control
* codes stepped up; each op starts from the last one's solution
let vs = vector(16)
let k = 0
while k < 16
  if k > 0
    let kk = k - 1
    alter vt$&kk dc = 3.3
  end
  let ik = 25e-6 * (k + 1)
  alter ipd dc = $&ik
  op
  let vs[k] = v(sense)
  let val = v(sense)
  echo "sense_v_c$&k = $&val"
  let k = k + 1
end
let rerr = abs(vs / vs[7] - 1) * 100
let rmax = vecmax(rerr)
echo "ratio_err_pct = $&rmax"
.endc
.end
