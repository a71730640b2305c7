# Pennant-APC

Automatic laser power control IP for an optical-link transceiver on IHP SG13G2. A 3.3 V analog macro holds a
VCSEL's monitor photocurrent at its setpoint, 25 to 400 uA in 16 codes (I_set = 25 uA x (k + 1)), within
±1.5 % from -40 to 85 C while the laser's threshold drifts; a small 1.2 V SystemVerilog controller drives its
codes. The macro: a beta-multiplier bias, a stacked-dVBE bandgap (two npn13G2 pairs stacked so that 2 dVBE
lies across R1 and the amplifier's offset counts half) with a 5-bit geometric trim, a two-stage folded-cascode
error amplifier, a segmented rppd/rsil sense resistor whose temperature coefficients cancel, and a cascoded
hv NMOS sink with a replica current clamp. Specification: the shared specification of the project (its
limits are copied into signoff/apc.limits.toml); blocks and budgets: the shared architecture.

```
 3.3 V domain                                                                      board (bench models)
 ┌────────┐ ib  ┌──────────┐ vset_raw ┌───────────┐ vset ┌───────────┐ gate ┌────────┐ ld_k  ┌───────┐
 │ bias   ├────►│ bandgap  ├─────────►│ softstart ├─────►│(+)        │      │ driver ├──────►│ VCSEL │
 │ β-mult │     │ 2×2 npn  │          └───────────┘      │ error_amp ├─────►│ casc.  │ sink  └───┬───┘
 │ start  │     │ trim 5b  ├─vref_sv─►┌────────────┐     │(−)        │      │ clamp  │        light
 └───┬────┘     └──┬──▲──┬─┘  bg_ok ─►│ supervisor │     └─────▲─────┘      └─▲──┬───┘       ┌───▼───┐
  bias_ok          │  │  └── izc (temperature-flat) ───────────┼──────────────┘  │ilim       │  PD   │
     └─────────────┼──┼──────────────►│ vdd_ok AND ├─run─► softstart,           │           └───┬───┘
                   │  │ trim          │ drv_en     │       error_amp, driver    │               │ pd_a
                   │  │               └──┬─────▲───┘     ┌───────────┐ sense    │               │
                   │  │                  │     │         │ sense_dac ├──────────┼─► (−)         │
                   │  │                  │     │         │ 16 units  │◄─────────┼───────────────┘
                   │  │                  │     │         └─────▲─────┘          │
 ════════ level shifters: 21 up (trim 5, therm 15, drv_en), 1 down (ilim); vdd_ok shifted in the supervisor ═══
 1.2 V domain         │ trim      vdd_ok │     │ drv_en        │ therm[15]      │ ilim
              ┌───────┴──────────────────▼─────┴───────────────┴────────────────▼─────┐
              │ apc_ctrl (SystemVerilog): clk rst_n en code[4] trim_in[5] → ready fault │
              └───────────────────────────────────────────────────────────────────────┘
```

## Results

All figures below are from the CI run of commit da12cd1 (22 December 2026): `.ci/run` in a fresh clone, whose
`signoff run signoff/apc.toml` ended in SIGNOFF OPEN (every failure stands in signoff/pending). They are at
the three locked corners (tt; slow_cold: ss, 3.0 V, -40 C, res/cap/hbt wcs; fast_hot: ff, 3.6 V, 85 C, bcs),
and every figure is from the **schematic** (transistors, kit resistors and capacitors, estimated wire loads; no
layout is drawn yet). The logic rows come from Icarus and the OpenROAD flow. No figure here is from the model,
which is not built yet. An earlier full run on commit 7dd9535 gave the same figures to the last digit.

| row | limit | worst | where | range over the runs | state |
|---|---|---|---|---|---|
| monitor_error | at most 1.5 % | 1.6256 % | fast_hot temp=85 | 0.28425 to 1.6256 | missed on the schematic |
| monitor_error_mismatch | at most 1.5 % |  |  |  | not measured |
| setpoint_linearity | at most 1 % | 0.020038 % | tt |  | met on the schematic |
| reference_drift | at most 80 ppm/C | 18.495 ppm/C | slow_cold | 6.9578 to 18.495 | met on the schematic |
| loop_phase_margin | at least 55 deg | 87.009 deg | fast_hot setcode=0 | 87.009 to 94.502 | met on the schematic |
| ramp_settling | at most 1 % | 0.41128 % | slow_cold setcode=0 | 0.0069453 to 0.41128 | met on the schematic |
| ramp_overshoot | at most 110 % | 124.51 % | slow_cold setcode=0 | 100 to 124.51 | missed on the schematic |
| npn_vce | at most 1.5 V | 0.77602 V | slow_cold setcode=0 | 0.62434 to 0.77602 | met on the schematic |
| supply_current | at most 250 uA | 195.03 uA | tt setcode=15 | 191.67 to 195.03 | met on the schematic |
| model_agreement | at most 0.3 pp |  |  |  | not measured |
| reference_spread | at most 0.00333 | 0.021093 | tt, sigma/mean of 30 samples |  | missed on the schematic (stretch) |
| laser_noise | at most 0.1 % | 0.29312 % | slow_cold | 0.18303 to 0.29312 | missed on the schematic (stretch) |
| regulation_tt | at most 2 % | 0.5423 % | tt |  | met on the schematic |
| bandgap_phase_margin | at least 45 deg | 95.758 deg | fast_hot | 95.758 to 114.91 | met on the schematic |
| bias_startup | at least 0.99, at most 1.01 | 1 | tt ramp_us=1 |  | met on the schematic |
| bandgap_startup | at least 0.99, at most 1.01 | 1 | tt ramp_us=1 |  | met on the schematic |
| logic_bench | at most 0 | 0 | tt |  | met |
| logic_reset | at most 0 | 0 | tt |  | met |
| logic_setup_slack | at least 0 ns | 76.719 ns | tt |  | met |
| logic_hold_slack | at least 0 ns | 0.124 ns | tt |  | met |
| logic_route | at most 0 | 0 | tt |  | met |
| open_pd_peak | at most 20 mA | 19.093 mA | tt | 17.872 to 19.093 | met on the schematic |
| open_pd_off | at most 10 us | 8.3062 us | slow_cold | 8.0921 to 8.3062 | met on the schematic |
| clamp_current | at least 15, at most 20 mA | 15.672 mA | slow_cold | 15.672 to 18.449 | met on the schematic |
| ea_zero_lhp | at least 1 | 1 | tt setcode=0 |  | met on the schematic |
| sv_trip_rise | at least 2.619, at most 2.781 V | 2.7035 V | slow_cold | 2.6999 to 2.7035 | met on the schematic |
| sv_run_low | at most 0.5 V | 0.11227 V | fast_hot | 0.095249 to 0.11227 | met on the schematic |

monitor_error_mismatch gave no row figure because sample 21 is out of trim range (175.5 uA untrimmed, rejected by the
trim); the other 29 samples read 1.29 to 27.83 % at -40 C and 1.36 to 26.18 % at 85 C (worst code; one sample in
each within 1.5 %), from the runs' command logs; cause and next step in docs/failures.md (whole circuit, 5).
Rows of the project's own (design review and second review) are the last six. Stretch rows (reference_spread,
laser_noise) are printed and gate nothing. The laser-noise figure is an estimate from .noise of the linearised
loop, without the bandgap's and the bias block's noise (benches/noise.sp says what it holds).

Main function at typical (`make run`, bench loop, CI run): monitor current 200.98 uA at code 7, 25.07 uA at
code 0 and 402.17 uA at code 15, untrimmed (trim 16): worst error 0.54 % (row regulation_tt, limit 2 %).

Run time on 8 cores: the whole of that CI run took 1979 s (33 min; signoff 1974 s of it), against the 30 minutes
of design review R7 (open). Each bench's run time (median of its runs in the full run on 7dd9535, 8 runs at
once, so slower than alone): trim 220 s (66 runs of two whole-circuit sessions each), loop 185 s, linearity
301 s, ramp 123 s, open_pd 109 s, bandgap_start 47 s, driver_clamp 24 s, error_amp_ol 20 s, loop_ac 11 s, noise
12 s, bandgap 3 s, bandgap_ac 2 s, bias_start 1 s, flow 113 s, logic 1 s. A whole-circuit run takes 2 to 5
minutes against the 20 s that R7 budgets: the 10 MHz clock's edges set about 300 time points per microsecond
(docs/failures.md).

## Commands

The main job, the whole loop at typical on transistors with its controller (untrimmed, codes 7, 0 and 15
stepped after a 2 us power-up), printing the monitor current at each code:

    make run

The tests (the README's test command; CI runs it through .ci/run): the Python tests, then `signoff run` on
every configuration in signoff/:

    make test

`signoff` is a tool this project needs: it is installed on the project's machines (`signoff help`), and it
judges the benches, rows and corners of signoff/apc.toml against the locked limits. Its last line is the
verdict, and only `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that everything that failed stands in
signoff/pending, the list of open items, which CI prints.

Other targets: `make gmid` (gm/ID tables of the kit's hv MOS into build/gmid, from ngspice sweeps; the sizes in
cells/ cite them), `make cells` (regenerates cells/sense_dac.sp from apc/gen_sense_dac.py), `make cosim` (the
controller compiled for ngspice's d_cosim), `make logic` and `make flow` (the controller's bench and its
OpenROAD flow alone).

## Layout of the repository

- cells/: one subcircuit a file (bias, bandgap, softstart, error_amp, sense_dac, driver, supervisor,
  level_shift, level_down) and the top cells/apc.sp that wires them with estimated wire loads.
- rtl/apc_ctrl.sv: the controller. benches/logic: its self-checking Icarus bench. flow/: its OpenROAD flow.
- benches/: plain ngspice decks, one a bench; benches/models: the VCSEL and photodiode bench models;
  benches/include: the whole-circuit harness (apc_tb.sp), the code schedule and the controller's d_cosim
  wrapper.
- apc/: Python: gm/ID tables, the trim procedure (apc/trim.py) and the trim bench (apc/trim_bench.py), the
  sense resistor's generator.
- signoff/: apc.toml (the configuration), apc.limits.toml (a copy of the lock), pending (open items).
- docs/: review.md (the review table), failures.md (design failures met: symptom, cause, fix).
- tests/: pytest for the Python; tests/cases and tests/fixtures for test inputs.
