# Design failures: reference block (bias and bandgap)

Each entry: symptom, cause, fix. All runs are ngspice on the schematic (kit models, estimated nothing else).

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
