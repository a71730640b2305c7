* supervisor: VDD trip points, supply current and the VDD at which run first rises
* Two instances, each on its own VDD ramp (bench sources stand in for the bias, the bandgap and the
* level shifter): A: 0 -> vdd in 1 ms, held, then down to 2.4 V in 1 ms (trip points, current);
* B: 0 -> vdd in 10 us (issue-4 case 1: run must stay low below 2.6 V).
* The bias gives ib (5 uA) and bias_ok from VDD = 1.8 V; the bandgap raises vref_sv from VDD = 2.0 V
* to its 0.50 V by 2.3 V and bg_ok at 2.3 V (it starts late); drv_en (3.3 V) is held high: the worst
* case, run then follows vdd_ok at once. Loads: run and runb 200 fF, vdd_ok 10 fF.
.param tra=1m trb=10u thold=200u tdn=1m vlow=2.4
.param ta1={tra*1.8/vdd} ta2={tra*2.0/vdd} ta3={tra*2.3/vdd} tae={tra+thold} taf={tra+thold+tdn}
.param tb1={trb*1.8/vdd} tb2={trb*2.0/vdd} tb3={trb*2.3/vdd}
.param tlogic=50n

vddd vddd 0 {vddd}

* ---- A: slow ramp up and down ----
va vdda 0 PWL(0 0 {tra} {vdd} {tae} {vdd} {taf} {vlow})
vmeas vdda vdda_dut 0
iiba vdda iba PWL(0 0 {ta1} 0 {ta1+tlogic} 5u)
vboka boka 0 PWL(0 0 {ta1} 0 {ta1+tlogic} {1.8} {tra} {vdd} {tae} {vdd} {taf} {vlow})
vgoka goka 0 PWL(0 0 {ta3} 0 {ta3+tlogic} {2.3} {tra} {vdd} {tae} {vdd} {taf} {vlow})
vrefa vrefa 0 PWL(0 0 {ta2} 0 {ta3} 0.5)
vdrva drva 0 PWL(0 0 {tra} {vdd} {tae} {vdd} {taf} {vlow})
xa vdda_dut vddd 0 iba boka goka vrefa drva voka runa runba supervisor
xla1 runa 0 cparasitic c=200f
xla2 runba 0 cparasitic c=200f
xla3 voka 0 cparasitic c=10f

* ---- B: 10 us ramp ----
vb vddb 0 PWL(0 0 {trb} {vdd})
iibb vddb ibb PWL(0 0 {tb1} 0 {tb1+tlogic} 5u)
vbokb bokb 0 PWL(0 0 {tb1} 0 {tb1+tlogic} {1.8} {trb} {vdd})
vgokb gokb 0 PWL(0 0 {tb3} 0 {tb3+tlogic} {2.3} {trb} {vdd})
vrefb vrefb 0 PWL(0 0 {tb2} 0 {tb3} 0.5)
vdrvb drvb 0 PWL(0 0 {trb} {vdd})
xb vddb vddd 0 ibb bokb gokb vrefb drvb vokb runb runbb supervisor
xlb1 runb 0 cparasitic c=200f
xlb2 runbb 0 cparasitic c=200f
xlb3 vokb 0 cparasitic c=10f

.control
save vdda vddb voka runa runba vokb runb vmeas#branch vddd
tran 100n 2.2m 0 200n
meas tran vddd_v find v(vddd) at=1u
let vh = vddd_v/2
meas tran t_ok_rise when v(voka)=vh rise=1
meas tran t_ok_fall when v(voka)=vh fall=1
meas tran trip_rise_v find v(vdda) at=t_ok_rise
meas tran trip_fall_v find v(vdda) at=t_ok_fall
meas tran t_run_a when v(runa)='v(vdda)/2' rise=1
meas tran run_rise_v_1000us find v(vdda) at=t_run_a
meas tran t_run_b when v(runb)='v(vddb)/2' rise=1
meas tran run_rise_v_10us find v(vddb) at=t_run_b
* Supply current at VDD = vdd, settled (A's hold): the cell's vdd current plus the 5 uA of ib.
meas tran i_vdd avg i(vmeas) from=1.1m to=1.19m
let idd_ua = (abs(i_vdd) + 5u)/1u
* run high at the end of the hold (sanity: the part is on), and run's worst level below 2.6 V rising
meas tran run_on_v find v(runa) at=1.19m
meas tran runb_on_v find v(runba) at=1.19m
meas tran vdd_final find v(vdda) at=1.1m
let t26a = 1m*2.6/vdd_final
let t26b = 10u*2.6/vdd_final
* Highest level of run and of vdd_ok while VDD is still below 2.6 V, on both ramps (must stay low).
meas tran run_max_a max v(runa) from=0 to=t26a
meas tran run_max_b max v(runb) from=0 to=t26b
meas tran vok_max_a max v(voka) from=0 to=t26a
meas tran vok_max_b max v(vokb) from=0 to=t26b
let run_below_2v6_max_v = max(run_max_a, run_max_b)
let vdd_ok_below_2v6_max_v = max(vok_max_a, vok_max_b)
echo "idd_ua = $&idd_ua"
echo "run_below_2v6_max_v = $&run_below_2v6_max_v"
echo "vdd_ok_below_2v6_max_v = $&vdd_ok_below_2v6_max_v"
.endc
.end
