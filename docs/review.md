# Review table

The project's review table: each serious finding of the design review of the plan (R1 to R7), the smaller ones
(R8 to R12), and the cases of the second review (issue 4, S1 to S3), with the run that shows it mended and its
state. Runs are `signoff sim signoff/apc.toml BENCH --corner C` on the schematic unless the row says
"full run", which is `signoff run signoff/apc.toml` (CI's run; figures in README.md).

| id | finding | fix in the circuit | run that shows it | state |
|---|---|---|---|---|
| R1 | supervisor referenced to the trimmed, loaded vset_raw | untrimmed, unloaded vref_sv from its own mirror leg (cells/bandgap.sp); vdd_ok gated by bias_ok and bg_ok (cells/supervisor.sp); softstart opens its series switch before the dump | supervisor bench, rows sv_trip_rise and sv_run_low (every corner); ramp bench prints vdd_at_vdd_ok_v; softstart bench prints vset_raw_disturb_mv | RESULT_R1 |
| R2 | phase margin at the 25 uA code | thermometer bits switch the input pair's degeneration (Gm follows the loop gain outside the amplifier); crossover 0.34-0.56 MHz | loop_ac at setcodes 0 and 15, every corner (row loop_phase_margin), prints ugf_hz | RESULT_R2 |
| R3 | nulling resistor of 1/gm2 lets the RHP zero back | Mz a PMOS in triode biased from a replica of the second stage, Rz*gm2 = 1.85-1.96; degenerated input pair, Cc 20 pF | error_amp_ol prints zero_hz and zero_sign at setcodes 0 and 15, every corner (row ea_zero_lhp) | RESULT_R3 |
| R4 | sink gate started at 0 V | driver holds the gate at the VGS of a 1:30 replica (5 uA, so 0.15 mA in the sink) while run is low; the error amplifier's o1 held at its replica level (25 uA replica, first stage disconnected) so the gate starts at the hold | ramp at setcodes 0 and 15, every corner, highest trim code (rows ramp_settling, ramp_overshoot), prints the timeline | RESULT_R4 |
| R5 | nothing limited the laser current | replica clamp referenced to the bandgap's temperature-flat izc; ilim to the controller, which drops drv_en after 64 clocks and latches fault | open_pd, every corner (rows open_pd_peak, open_pd_off); driver_clamp (row clamp_current) | RESULT_R5 |
| R6 | short rppd segments mismatch too much for the code ratios | unit 0 is 2 x 2 units (4 x area) in cells/sense_dac.sp | monitor_error_mismatch, 30 samples at both temperature ends (full run) | RESULT_R6 |
| R7 | CI would run for hours | trim computed from one run at trim 16 and confirmed inside the same run; reltol 1e-3 and KLU in whole-circuit decks | the whole CI, timed | RESULT_R7 |
| R8 | equal trim steps | geometric taps, r = 1.008 | bandgap bench prints step_max_pct (0.80 % at every corner) | met |
| R9 | rppd ends do not follow the res corner | rsil kept at 2.3 % of each unit | sense unit sweep at res typ/wcs/bcs (apc/gen_sense_dac.py docstring): +0.30 % at bcs, -40 C | measured; crossing runs not done |
| R10 | vset drift share tighter than the box | R2/R1 = 6.6 centres the curvature at tt | bandgap bench at every corner (row reference_drift): RESULT_R10 | RESULT_R10S |
| R11 | bandgap mirror VDS differs between core and string | cascoded PMOS mirror | bandgap bench, every corner | met on the schematic |
| R12 | level shifters' pull-downs have 0.2 V of overdrive at slow_cold | sized at ss, -40 C, 1.08 V | level_shift bench at every corner: tpd 2.6 / 6.1 ns at slow_cold | met |
| S1 | supervisor reports VDD good before the bandgap regulates | bg_ok (stacks conduct, amplifier not railed, core headroom) gates vdd_ok | supervisor bench (row sv_run_low) at every corner; ramp bench vdd_at_vdd_ok_v | RESULT_S1 |
| S2 | clamp follows the beta multiplier's PTAT current | clamp replica fed from izc, a temperature-flat bandgap leg (±1.2 % over -40..85 C) | driver_clamp at every corner (row clamp_current): 15.7 / 17.1 / 18.5 mA at slow_cold / tt / fast_hot | met on the schematic |
| S3 | bandgap can rest in a second state | start-up senses the npn stacks' own current and injects until they conduct | bandgap_start at 1 and 1000 us, amplifier offset of both signs (±10 mV), settled value from a separately forced operating point (row bandgap_startup) | RESULT_S3 |
