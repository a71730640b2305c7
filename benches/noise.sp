* noise: laser-current noise from 1 kHz to 10 MHz at the 25 uA code (row laser_noise, stretch), from .noise on
* the closed loop at its operating point: the macro on its board with the controller's pins held by DC sources
* at the state the controller holds in RUN at code 0 (thermometer all 0, drv_en 1, trim 16). ngspice's devices
* are silent in transient and it has no periodic noise analysis: this is an estimate from .noise of the
* linearised loop, and the controller's clock is not in it.
* ild_noise_pct  integrated laser-current noise (rms) over 1 kHz..10 MHz / laser bias current * 100
.include models/vcsel.sp
.include models/photodiode.sp
.include ../cells/apc.sp
Vdd vdd 0 {vdd}
Vddd vddd 0 {vddd}
Vld vdd ld_a 0
Xlaser ld_a ld_k light vcsel
Vpd vdd pd_k 0
Xpd pd_k pd_a light photodiode
* controller pins: trim 16 (10000), thermometer 0, drv_en high
Vtr4 tr4 0 {vddd}
Vtr3 tr3 0 0
Vtr2 tr2 0 0
Vtr1 tr1 0 0
Vtr0 tr0 0 0
Vth th 0 0
Vdrv drv_en 0 {vddd}
Xapc vdd 0 vddd ld_k pd_a tr4 tr3 tr2 tr1 tr0 th th th th th th th th th th th th th th th
+ drv_en vdd_ok ilim apc
XCvok vdd_ok 0 cparasitic c=20f
XCilim ilim 0 cparasitic c=20f
.control
op
let ibias = i(vld)
let imon = 1000 * v(light)
let ibma = 1000 * ibias
set ibv = "$&ibma"
echo "ild_bias_ma = $&ibma"
echo "imon_op_ua = $&imon"
noise v(xlaser.ij) vdd dec 20 1k 10meg 1
setplot noise2
let n = onoise_total
let pct = 100 * n / $ibv
let nua = 1000 * n
echo "ild_noise_rms_ua = $&nua"
echo "ild_noise_pct = $&pct"
.endc
.end
