# Design failures: loop analog path (error_amp, driver, softstart, loop benches)

Each entry: symptom, cause, fix. All found in signoff sim runs of the benches named.

1. **Sink carried microamps; "singular matrix at nc".** Symptom: the first driver sweep showed no laser
   current at any gate voltage. Cause: the kit's `sg13_hv_nmos` takes `w` as the total width (per-finger
   width is w/ng); `w=10u ng=210` made a 10 um sink, and the cascode gate was wired to an unused net instead of
   the ib port. Fix: total widths everywhere (`w=3150u ng=3150`), cascode gate on ib.

2. **Clamp ratio moved 2796:1 (tt) to 2986:1 (ff, 85 C) with a 0.6 um replica against 10 um fingers.**
   Symptom: clamp at 14.0 mA tt, 16.6 mA fast_hot, far from the 17.3 mA aimed. Cause: narrow hv NMOS carry
   more current per um; at VGS 0.8 V a 2.1 um device gives 1.39x (tt) to 1.95x (ss, -40 C) the current per
   um of a 10 um one. Fix: the sink, its cascode, the hold replica and the clamp replica all use one 1 um x
   0.45 um finger (sink = 3150 fingers, replica = 1): clamp 17.1 / 15.7 / 18.4 mA at tt / slow_cold / fast_hot.

3. **Clamp loop oscillated (laser current 33 mA peak, gate collapsing to 0.44 V).** Symptom: transient with a
   20 uA PMOS pull-up on the gate. Cause: the comparison node (izc) and the gate were both high-impedance
   integrators inside one loop; a 1 pF cap from izc to the gate added a positive feed-forward. Fix: a PMOS
   diode (Mpx) on the izc node makes it low-impedance while clamping (its 0.5 uA is counted in the ratio),
   Mpc copies x4 and Mcl x10 (k*m = 40 <= 90 keeps the second pole above the crossover); cap removed.

4. **Loop crossover 28 MHz, PM -69 deg at slow_cold, code 15.** Symptom: loop_ac slow_cold only. Cause: the
   NMOS nulling resistor's replica needed o1 + VGS (with body effect) ~ 3.05 V, above the 3.0 V supply: the
   replica source saturated, Mz's gate sat at the rail and Rz rose to ~95 kOhm, disconnecting Cc. Fix: a PMOS
   Mz (well on o1) with its gate one PMOS VSG below the replica o1r level: Rz*gm2 = 1.85-1.96 at all corners.

5. **Operating point failed ("Transient op failed, timestep too small") at some corners.** Cause: the
   floating Miller node z and the laser model's 10 mV/e-fold knee. Fix: `.options rshunt=1e10` in the loop
   benches (10 GOhm a node, <= 0.36 nA) and a .nodeset on gate and sense.

6. **Softstart loaded vset_raw by 110 mV when run rose.** Cause: 50 kOhm against a 15 kOhm tap drew the
   charging current of 15 pF from the reference. Fix: 200 kOhm with 4.6 pF (same tau): 31-37 mV dip that
   recovers with tau; the run-low edge moves vset_raw 3-5 mV (gate feedthrough; the dump follows runb through
   a 15 ns RC so the series switch opens first).

7. **ngspice `a > b ? x : y` in `let` silently returned the first branch.** Cause: the ternary is not
   evaluated as expected in control-block `let`. Fix: max as (a + b + |a - b|)/2 and sign as x/|x|.

Open (not fixed): slew. With the pair degenerated to Gm = 2.2 uS (code 0) and Cc = 20 pF, a 0.2 V input step
stays linear: 0.08-0.09 V/us at code 0, 0.14-0.37 V/us at code 15, below the 0.5 V/us aimed (I_tail/Cc =
0.5 V/us is only reached beyond ~4.5 V of input). Candidate fix: a dead-zone slew-boost pair that conducts
only beyond ~0.1 V of input difference.
