* softstart bench: tau and the disturbance of vset_raw when run toggles
* vset_raw is fed from 0.50 V through 15 kOhm (the bandgap tap's own resistance) with 1 pF of tap wiring;
* vset loads the cell with the error amplifier's input (a PMOS gate, ~0.1 pF) as a wire estimate.
* run/runb come from the level shifters: 3.3 V edges of 2 ns through 1 kOhm.
* tau_us: time for vset to reach 63.2 % of its final value after run rises (source resistance counted).
* vset_raw_disturb_mv: largest |vset_raw - 0.50 V| over both toggles, as a magnitude: the larger of
*   vset_raw_fall_mv (within 200 ns after run falls: the switch must open before the dump, else the dump
*   would pull vset_raw toward 0; what remains is gate feedthrough) and vset_raw_charge_mv (the dip while
*   the cap charges through R after run rises: 0.5 V * R_src / (R_src + R), by design).
Vdd vdd 0 {vdd}
Vref ref 0 0.5
Rsrc ref vraw 15k
Craw vraw 0 1p
Vrun runs 0 pwl(0 0 1u 0 1.002u {vdd} 11u {vdd} 11.002u 0)
Vrunb runbs 0 pwl(0 {vdd} 1u {vdd} 1.002u 0 11u 0 11.002u {vdd})
Rrun runs run 1k
Rrunb runbs runb 1k
Xdut vraw vset run runb 0 softstart
Cin vset 0 0.1p
.control
tran 2n 14u
meas tran vfin find v(vset) at=10.9u
let v63 = 0.632 * vfin
meas tran t63 when v(vset)=v63 rise=1 from=1u
let tau = (t63 - 1u) * 1e6
echo "tau_us = $&tau"
meas tran vrawfin find v(vraw) at=10.9u
meas tran vrawmin min v(vraw) from=11u to=11.2u
meas tran vrawmax max v(vraw) from=11u to=11.2u
let d1 = abs(vrawmin - vrawfin) * 1000
let d2 = abs(vrawmax - vrawfin) * 1000
let dist = (d1 + d2 + abs(d1 - d2)) / 2
echo "vset_raw_fall_mv = $&dist"
meas tran vrawdip min v(vraw) from=1u to=3u
let dip = abs(0.5 - vrawdip) * 1000
echo "vset_raw_charge_mv = $&dip"
let dall = (dist + dip + abs(dist - dip)) / 2
echo "vset_raw_disturb_mv = $&dall"
meas tran vsetoff find v(vset) at=13.9u
let voff = abs(vsetoff) * 1000
echo "vset_off_mv = $&voff"
.endc
.end
