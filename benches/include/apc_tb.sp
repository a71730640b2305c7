* apc_tb: the whole Pennant-APC circuit on its board, with its controller, for the whole-circuit benches.
* A bench fragment, not a cell: a deck `.include include/apc_tb.sp` and sets these .params:
*   tramp    VDD ramp time from 0 to {vdd} (the locked corners set vdd; 2 us power-up for the code steps)
*   trimcode the trim_in pins (0..31; 16 is the untrimmed mid tap); pd_open = 1 cuts the photodiode's anode
* Board: laser anode and photodiode cathode on the board's vdd rail (architecture, "Pins"), each through a 0 V
* meter so the macro's own supply current is the rail's current less theirs. vddd feeds the level shifters and
* the controller's pins. Every logic input arrives through 100 ohm with 2 ns edges; the clock is a 10 MHz
* PULSE with 2 ns edges and 100 ohm of source impedance (the controller's bridges add their own loads).
* Monitor current: v(light) is the photocurrent in mA (dark current excluded), from the VCSEL model.
.include ../models/vcsel.sp
.include ../models/photodiode.sp
.include ../../cells/apc.sp
.include ctrl_cosim.sp
* solver options of every whole-circuit run (they follow signoff's header, so they take effect):
* reltol 1e-3 gave the same monitor currents as 1e-4 to 1 ppm in 60 % of the time; KLU the
* same again, with a quarter of the time at slow_cold (SPARSE spent 70 % of it refactoring)
.options method=gear reltol=1e-3 klu
.func bit(c, i) {floor(c / pwr(2, i)) - 2 * floor(c / pwr(2, i + 1))}

* supplies: VDD ramps from 0 (the whole circuit starts unpowered), vddd is up from the start
Vdd vdd_s 0 PWL(0 0 {tramp} {vdd})
Rvdd vdd_s vdd 0.5
Vddd vddd 0 {vddd}
* board: laser and photodiode on the vdd rail, each through its own meter
Vld vdd ld_a 0
Xlaser ld_a ld_k light vcsel
Vpd vdd pd_k 0
Xpd pd_k pd_x light photodiode
Rpdopen pd_x pd_a {1m + pd_open * 1e12}

* controller inputs: clock, reset, enable, trim code
Vclk clk_s 0 PULSE(0 {vddd} 50n 2n 2n 48n 100n)
Rclk clk_s clk 100
Vrst rst_s 0 PWL(0 0 200n 0 202n {vddd})
Rrst rst_s rst_n 100
Ven en_s 0 PWL(0 0 200n 0 202n {vddd})
Ren en_s en 100
* the code pins code3..code0 are driven by the deck (include/codes3.sp or its own staircase)
Vti4 ti4_s 0 {vddd*bit(trimcode,4)}
Vti3 ti3_s 0 {vddd*bit(trimcode,3)}
Vti2 ti2_s 0 {vddd*bit(trimcode,2)}
Vti1 ti1_s 0 {vddd*bit(trimcode,1)}
Vti0 ti0_s 0 {vddd*bit(trimcode,0)}
Rti4 ti4_s trim_in4 100
Rti3 ti3_s trim_in3 100
Rti2 ti2_s trim_in2 100
Rti1 ti1_s trim_in1 100
Rti0 ti0_s trim_in0 100

Xctrl vddd 0 clk rst_n en code3 code2 code1 code0 trim_in4 trim_in3 trim_in2 trim_in1 trim_in0
+ vdd_ok ilim th14 th13 th12 th11 th10 th9 th8 th7 th6 th5 th4 th3 th2 th1 th0 drv_en tr4 tr3 tr2 tr1 tr0
+ ready fault ctrl_cosim
Xapc vdd 0 vddd ld_k pd_a tr4 tr3 tr2 tr1 tr0 th14 th13 th12 th11 th10 th9 th8 th7 th6 th5 th4 th3 th2 th1 th0
+ drv_en vdd_ok ilim apc
* the controller's ready and fault pins: a pad's load
XCready ready 0 cparasitic c=50f
XCfault fault 0 cparasitic c=50f
