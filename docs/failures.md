# Design failures

Each design failure met while building Pennant-APC: symptom, cause, fix. Every run named here is ngspice on the
schematic (kit models, estimated wire loads), through `signoff sim signoff/apc.toml BENCH --corner C` or a copy of
its deck, unless it says otherwise.

## Whole circuit (lead)

1. **Laser to the clamp at run.** Symptom: ramp bench (tt, setcode 0): the laser current peaked at 21 mA, 1229 %
   of its final 1.7 mA, 7 ns after run rose; the gate jumped from its 0.55 V hold to 0.84 V. Cause: while run
   was low the error amplifier's o1 was tied to the replica level o1r through a transmission gate, but the
   replica (5 uA) was too soft to charge the 20 pF Miller capacitor as VDD still ramped: o1 sat 0.36 V under
   its balanced level (1.36 V against 1.72 V), and at run the Miller loop moved the gate by that much. Fix:
   replica at 25 uA with 1 uA/um (the second stage's density), a wide switch, and the first stage's output
   disconnected from o1 (resting on its load's diode) while run is low: o1 = o1r = 1.68 V at run, the gate
   moved 17 mV (copy of the ramp deck, tt, setcode 0).
2. **Whole-circuit runs of 4-5 minutes.** Symptom: the loop bench (36 us) took 4 min 40 s at tt, against the
   20 s of design review R7. Cause: the controller's 10 MHz clock: ngspice cuts its step at each edge's
   breakpoints and climbs back by doubling, about 15 points an edge (300 points per us in every settled
   window); each point evaluates about 480 PSP MOS and 660 resistors (the sense resistor's 600 short rppd
   segments are 40 % of the load time). Fix so far: reltol 1e-3 in the whole-circuit decks (same monitor
   currents as 1e-4 to 1 ppm, 40 % fewer points in the power-up), trim confirmed inside the trim run instead of
   a second power-up. Still open: R7 in docs/review.md.
3. **Trim run rejected at -40 C.** Symptom: the trim bench's confirming measurement read nothing and the
   measuring run crawled. Causes: `reset` cannot restart the controller's Icarus co-simulation ("This VVP
   simulation has already run and can not be reused"), so a second power-up in one session ran without its
   controller; and a `setplot` back to the constants plot hid the run's vectors. Fix: two sessions with the same
   netlist and seed (tests/test_mismatch_repeat.py shows that they draw the same mismatch), the plot taken after
   the run.
4. **Sense resistor op at other temperatures.** Symptom: 48 operating points at 27, -40 and 85 C took 10
   minutes (gmin and source stepping at each change of temperature). Fix: the sense_dac bench solves at its
   corner's temperature only; the whole-circuit benches carry temperature.
5. **Code-0 error after trim, and a mismatch spread of 5 to 28 %.** Symptom: full run (`signoff run
   signoff/apc.toml`, the trim bench): after trim at 27 C the 25 uA code reads -1.2 % at tt and 85 C and -1.6 % at
   fast_hot and 85 C, while codes 7 and 15 stay within -0.6 %; with mismatch (tt, -40 C) the worst code reads
   -28 % (code 0, samples 1 to 10: 5.6 to 27.8 %). Cause (from the figures, not yet simulated apart): the error
   amplifier holds the loop gain across codes by degenerating its input pair, down to Gm = 2.2 uS at code 0, so
   every current mismatch after the pair (the 10 uA folding sinks, the load mirror, the two separate 5 uA tails
   across up to 892 kOhm of degeneration) appears at its input divided by that Gm: 1 % of 10 uA is 45 mV, 9 % of
   the 0.5 V sense voltage; the thermometer bits change the degeneration, so the offset differs between code 7,
   where the trim takes it out, and code 0; the degeneration switches' junction leakage at 85 C adds an
   asymmetric current. Fix (not made yet, next issue): hold the loop gain with Miller sections or after the
   input stage and keep the pair's Gm high, one common tail, the switches placed symmetrically. Until then
   monitor_error (fast_hot, 85 C) and monitor_error_mismatch stand in signoff/pending.
6. **Light before run at slow_cold.** Symptom: full run, ramp bench at slow_cold, setcode 0: peak laser
   current 124.5 % of final (1.23 mA against 0.99 mA; 145.8 % at trim 0). A copy of that deck with the driver's
   nodes saved shows it at 6.25 us, 3.5 us before run rises: at VDD = 1.8-2.1 V the gate reads 0.76 V and the
   hold level vh 0.69 V, both above vh's settled 0.65 V, while the bias current into the driver is still below
   its final value (node ib_dr at 0.59-1.08 V against 1.45 V). Cause, as read from those waveforms (not yet
   confirmed by a run that removes it): the gate is pulled up from the amplifier's side, not by the hold. While
   run is low the error amplifier's o1 is tied to its replica level, which climbs from 0 to about 1.7 V when the
   amplifier's bias comes up at VDD near 1.8 V, and the 20 pF Miller capacitor from o1 to the gate carries that
   step into the gate; the hold, a diode-connected replica fed 5 uA through a 2 um switch, is too soft to absorb
   tens of microamperes, and at -40 C (threshold 0.33 mA) the extra gate voltage makes light. Fix (not made
   yet): hold the gate at vss until the bias and the bandgap are up (a new enable from bias_ok and bg_ok) and
   make the hold stiff enough to take the Miller current, then show it with the hold's own bench at slow_cold.

## Reference (bias and bandgap)


1. **Bandgap vset jumped 0.8 mV below -39 C.** Symptom: in the first temperature sweep vset rose by
   0.8 mV per degree below -39 C at tt. Cause: the start-up comparator's margin at -40 C was only 23 mV (stack
   current 37% of R2's, threshold set by a replica of 0.75*R2), so it tripped and the injector fought the loop.
   Fix: replica raised to 0.85*R2 (release at 18% of R2's current); margin at -40 C about 0.1 V.

2. **Loop phase margin about -25 degrees.** Symptom: the two-run loop-gain bench showed crossover near
   2.5 MHz with 205 degrees of lag. Cause: an undegenerated input pair (25 uS) with 2 pF Miller capacitance put
   the crossover above the vbp pole, and the Miller zero gm2/Cc (2.8 MHz) sat in the right half-plane. Fix:
   100 kohm rppd degeneration (7 uS), 4 pF cap_cmim and an 80 kohm nulling resistor (2.8/gm2): crossover
   0.4 MHz, PM 94-105 degrees at the three corners.

3. **izc came out at 1.7 uA.** Symptom: izc far below 5 uA after adding the nulling resistor. Cause: the new
   node was named cz, already the izc leg's mirror drain. Fix: renamed to ccz.

4. **bg_ok high at VDD = 0.93-1.2 V, and for 0.1 us when the bias kicked in.** Cause: with no ib nothing drove
   ok1, which floated to about 60% of VDD; a NOR input read it as high. Fix: a no-bias detector (nob) holds
   ok1 low until ib exists.

5. **bg_ok high while vset was still 13-47% high.** Symptom: on 10 us and 1000 us ramps at slow_cold, bg_ok
   rose at VDD = 1.71-1.85 V. Cause: the stack-current comparator and the "amplifier railed" check both pass
   once the loop closes, but the core legs (output at va = 1.53 V) still lacked headroom, the amplifier
   overdrove vbp and the legs with more headroom (string, vref_sv, izc) carried too much; a second 0.85*R2 on
   the replica did not catch it because the overdrive also fed the replica. Fix: a headroom sense (PMOS gated
   by va against 0.6 uA from ib) as a third NOR input. Now bg_ok rises at 2.39-2.49 V (slow_cold) with vref_sv
   within 2.3% on a 10 us ramp and 0.0% on a 1000 us ramp.

6. **Start-up overshoot: vref_sv to 2 V, legs at 4x.** Cause: the first injector pulled the first-stage output
   to vdd, so vbp fell to 0 V and every leg turned fully on until the slow recovery. Fix: inject 1.25 uA into
   va instead (0.4 V against vb = 0 with the core off, far above any offset); the amplifier itself turns the
   mirror on. vref_sv is now within 1% 0.14 us after the 10 us ramp ends.

7. **bias_ok high at VDD = 0.8 V on a 10 us ramp.** Cause: su (the start-up node) is charged only by a
   0.3-0.5 uA pull-up and lagged the ramp, so NOT su read high before the core ran. A second try, a PMOS copy
   of the core current, read high during injection (the injector pulls pg low). Fix: 1 pF from vdd to su.

8. **ngspice "timestep too small" in XQA1 on the 1000 us ramps.** Symptom: the start bench aborted at the
   instant the bias block kicked on (VDD 0.88 V tt, 1.22 V slow_cold), blaming the top npn of stack A, at
   rest with zero current. Tried: selft=0 (no), tighter abstol/chgtol (passed one corner, failed another),
   itl4=100 (no), method=trap (no), a cap on va and vb (no), a weaker bias injector (moved the time only).
   Cause: the step control, not the circuit: with 2.5 us or 0.55 us maximum steps Newton fails across the
   bias block's regenerative start; 10 ns steps pass. Fix: the bench holds the step to ramp/10000 + 20 ns.
   Also: stack A's midpoint now carries R2's midpoint (each half across one npn, same currents), so no npn
   mid-node floats at zero current. Whole-circuit ramp benches may need the same step limit.

## Loop (error amplifier, driver, softstart)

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

## Controller, supervisor and level shifters

Each entry: symptom, cause, fix. All were met in the runs of the first cut.

### Logic bench: 23 unknown outputs after reset
- Symptom: the reset test counted every output bit (23) as x right after reset.
- Cause: the bench started rst_n at 0 from time 0, so no falling edge ever reached the asynchronous
  reset; the flops stayed x until the first clock edge. A bench fault, not the RTL's.
- Fix: rst_n starts at 1 and falls at 5 ns, before any clock edge; unknown_outputs = 0 since.

### Logic bench: mismatches after a reset in the middle of a run
- Symptom: 9 mismatches, each just after a random asynchronous reset (RTL in RUN, model in OFF).
- Cause: the reset task released rst_n and returned; the next cycle waited for a falling edge, so the
  rising edge in between was never given to the reference model.
- Fix: the reset task clocks the model on the first edge after release and compares there.

### Flow: PDN rings outside the die
- Symptom: PDN-0351, rings do not fit by 6.4 um.
- Cause: CORE_MARGIN of 10 um, below the ring's width and spacing.
- Fix: the platform's 17.5 um.

### Flow: hold repair ran out of buffers
- Symptom: RSZ-0060 (max buffer count) in CTS after 103 hold buffers, hold WNS still -0.15 ns.
- Cause: set_clock_uncertainty 0.5 ns applied to hold as well as setup.
- Fix: -setup 0.5 ns, -hold 0.05 ns (the tree's skew is computed once it is built). Hold slack
  +0.124 ns at fast with no hold buffers beyond two.

### level_shift: a floating internal node with vddd absent
- Symptom: in the power-up run with vddd at 0, outb settled at 3.14 V instead of 3.3 V (tt).
- Cause: with both input pull-downs off, the low node (ab) was held only by leakage: the PMOS-only
  cross-coupled pair is not a static latch. At fast_hot it could drift and flip.
- Fix: weak cross-coupled NMOS (L 2, W 0.35) make a full static latch; they never fight the input
  pull-downs. outb = vdd since, at every corner.

### level_shift bench: 9 minutes for one corner
- Symptom: the bench took 9 min at tt.
- Cause: the input PULSE sources kept toggling through the 1 ms power-up transient (450,000 steps).
- Fix: finite PWL inputs (one pulse); 13 s since.

### ctrl_cosim_test: every timing measure failed
- Symptom: "Cannot evaluate vh" in each measure.
- Cause: .param vddd is not a vector inside .control.
- Fix: the deck measures the vddd node and derives its thresholds from it.
