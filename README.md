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

RESULTS_TABLE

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
