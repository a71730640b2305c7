# Review table

The project's review table: each serious finding of the design review of the plan (R1 to R7), the smaller ones
(R8 to R12), and the cases of the second review (issue 4, S1 to S3), with the run that shows it mended and its
state. Runs are `signoff sim signoff/apc.toml BENCH --corner C` on the schematic unless the row says
"full run", which is `signoff run signoff/apc.toml` (the CI run of da12cd1, whose figures equal those of the
first full run on 7dd9535; README.md). "Helper runs" are the block owners' own `signoff sim` runs at the three
corners while building the block.

| id | finding | fix in the circuit | run that shows it | state |
|---|---|---|---|---|
| R1 | supervisor referenced to the trimmed, loaded vset_raw | untrimmed, unloaded vref_sv from its own mirror leg (cells/bandgap.sp); vdd_ok gated by bias_ok and bg_ok (cells/supervisor.sp); softstart opens its series switch before the dump | supervisor bench, rows sv_trip_rise and sv_run_low (every corner); ramp bench prints vdd_at_vdd_ok_v; softstart bench prints vset_raw_disturb_mv | partly open: trip 2.700-2.704 V on 1 ms ramps at every corner (supervisor bench); on the whole circuit's 10 us ramp vdd_ok rises at 2.80 V (tt) and at 2.816 V at slow_cold with trim 31 and with trim 0 alike (`signoff sim signoff/apc.toml ramp --corner slow_cold --at trimcode=0`): independent of trim, but 4 % high while vref_sv still settles; no edge below 2.3 V; vset_raw moves 3-5 mV when run falls (31-37 mV dip while the softstart's capacitor charges when run rises) |
| R2 | phase margin at the 25 uA code | thermometer bits switch the input pair's degeneration (Gm follows the loop gain outside the amplifier); crossover 0.34-0.56 MHz | loop_ac at setcodes 0 and 15, every corner (row loop_phase_margin), prints ugf_hz | met on the schematic: PM 87.0-94.5 deg at every corner (full run); crossover 0.34-0.56 MHz at code 0 and 0.48-0.56 MHz at code 15 (loop_ac, helper runs) |
| R3 | nulling resistor of 1/gm2 lets the RHP zero back | Mz a PMOS in triode biased from a replica of the second stage, Rz*gm2 = 1.85-1.96; degenerated input pair, Cc 20 pF | error_amp_ol prints zero_hz and zero_sign at setcodes 0 and 15, every corner (row ea_zero_lhp) | met on the schematic: zero_sign +1 at every corner and both codes (full run); Rz*gm2 1.85-1.96 |
| R4 | sink gate started at 0 V | driver holds the gate at the VGS of a 1:30 replica (5 uA, so 0.15 mA in the sink) while run is low; the error amplifier's o1 held at its replica level (25 uA replica, first stage disconnected) so the gate starts at the hold | ramp at setcodes 0 and 15, every corner, highest trim code (rows ramp_settling, ramp_overshoot), prints the timeline | partly open: ramp_settling 0.007-0.41 % at every corner and code, 1 % band entered at 19.6 us at slow_cold code 15 (full run); ramp_overshoot 100 % except slow_cold code 0 at 124.5 % (pending: light before run, the Miller capacitor dragging the held gate as the amplifier powers up, docs/failures.md, whole circuit, 6); the amplifier slews 0.08-0.37 V/us against the 0.5 V/us aimed |
| R5 | nothing limited the laser current | replica clamp referenced to the bandgap's temperature-flat izc; ilim to the controller, which drops drv_en after 64 clocks and latches fault | open_pd, every corner (rows open_pd_peak, open_pd_off); driver_clamp (row clamp_current) | met on the schematic: peak 17.9-19.1 mA, driver off 8.1-8.3 us after the clamp acts, clamp 15.7-18.4 mA (full run) |
| R6 | short rppd segments mismatch too much for the code ratios | unit 0 is 2 x 2 units (4 x area) in cells/sense_dac.sp | monitor_error_mismatch, 30 samples at both temperature ends (full run) | open: the code-0 error with mismatch is dominated by the error amplifier's offset, not the units (1.3-27.8 %, docs/failures.md, whole circuit, 5); the code-0 share was not printed apart |
| R7 | CI would run for hours | trim computed from one run at trim 16 and confirmed inside the same run; reltol 1e-3 and KLU in whole-circuit decks | the whole CI, timed | open: signoff run 35 min 24 s on 8 cores; a whole-circuit run 2-5 min against 20 s |
| R8 | equal trim steps | geometric taps, r = 1.008 | bandgap bench prints step_max_pct (0.80 % at every corner) | met |
| R9 | rppd ends do not follow the res corner | rsil kept at 2.3 % of each unit | sense unit sweep at res typ/wcs/bcs (apc/gen_sense_dac.py docstring): +0.30 % at bcs, -40 C | measured; crossing runs not done |
| R10 | vset drift share tighter than the box | R2/R1 = 6.6 centres the curvature at tt | bandgap bench at every corner (row reference_drift): partly open: trip 2.700-2.704 V on 1 ms ramps at every corner (supervisor bench); on the whole circuit's 10 us ramp vdd_ok rises at 2.80 V (tt) and at 2.816 V at slow_cold with trim 31 and with trim 0 alike (`signoff sim signoff/apc.toml ramp --corner slow_cold --at trimcode=0`): independent of trim, but 4 % high while vref_sv still settles; no edge below 2.3 V; vset_raw moves 3-5 mV when run falls (31-37 mV dip while the softstart's capacitor charges when run rises)0 | partly open: trip 2.700-2.704 V on 1 ms ramps at every corner (supervisor bench); on the whole circuit's 10 us ramp vdd_ok rises at 2.80 V (tt) and at 2.816 V at slow_cold with trim 31 and with trim 0 alike (`signoff sim signoff/apc.toml ramp --corner slow_cold --at trimcode=0`): independent of trim, but 4 % high while vref_sv still settles; no edge below 2.3 V; vset_raw moves 3-5 mV when run falls (31-37 mV dip while the softstart's capacitor charges when run rises)0S |
| R11 | bandgap mirror VDS differs between core and string | cascoded PMOS mirror | bandgap bench, every corner | met on the schematic |
| R12 | level shifters' pull-downs have 0.2 V of overdrive at slow_cold | sized at ss, -40 C, 1.08 V | level_shift bench at every corner: tpd 2.6 / 6.1 ns at slow_cold | met |
| S1 | supervisor reports VDD good before the bandgap regulates | bg_ok (stacks conduct, amplifier not railed, core headroom) gates vdd_ok | supervisor bench (row sv_run_low) at every corner; ramp bench vdd_at_vdd_ok_v | met on the schematic: run at most 0.11 V below 2.6 V on 1 ms and 10 us ramps (supervisor bench at every corner, row sv_run_low in the CI run of da12cd1: 0.095-0.112 V); the whole circuit's 1000 us ramp was not run (too long for CI) |
| S2 | clamp follows the beta multiplier's PTAT current | clamp replica fed from izc, a temperature-flat bandgap leg (±1.2 % over -40..85 C) | driver_clamp at every corner (row clamp_current): 15.7 / 17.1 / 18.5 mA at slow_cold / tt / fast_hot | met on the schematic |
| S3 | bandgap can rest in a second state | start-up senses the npn stacks' own current and injects until they conduct | bandgap_start at 1 and 1000 us, amplifier offset of both signs (±10 mV), settled value from a separately forced operating point (row bandgap_startup) | met on the schematic: ratio 1.0000 at every corner and both ramps (full run); a held start from the zero state at slow_cold with +10 mV offset recovers only with the injector (helper run, not in a bench) |
