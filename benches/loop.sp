* loop: the whole circuit with its controller, untrimmed (trim 16), codes stepped 7 -> 0 -> 15 after a 2 us
* power-up (rows regulation_tt and regulation: loop.err_pct, the worst settled error of the three codes).
* Each code's monitor current is averaged over the last 2 us of its window; error against 25 uA * (k + 1).
.param tramp=2u trimcode=16 pd_open=0
.param code_a=7 code_b=0 code_c=15 t_b=16u t_c=26u
.include include/apc_tb.sp
.include include/codes3.sp
.control
save light vld#branch vdd#branch vdd_ok drv_en ready fault xapc.vset xapc.gate xapc.sense
tran 5n 36u 0 20n
meas tran i7 avg v(light) from=14u to=16u
meas tran i0 avg v(light) from=24u to=26u
meas tran i15 avg v(light) from=34u to=36u
let e7 = 100 * (i7 / 0.200 - 1)
let e0 = 100 * (i0 / 0.025 - 1)
let e15 = 100 * (i15 / 0.400 - 1)
let err = max(max(abs(e7), abs(e0)), abs(e15))
let imon7 = 1000 * i7
let imon0 = 1000 * i0
let imon15 = 1000 * i15
echo "imon_c7_ua = $&imon7"
echo "imon_c0_ua = $&imon0"
echo "imon_c15_ua = $&imon15"
echo "err_c7_pct = $&e7"
echo "err_c0_pct = $&e0"
echo "err_c15_pct = $&e15"
echo "err_pct = $&err"
.endc
.end
