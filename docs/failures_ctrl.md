# Design failures: controller, co-simulation, supervisor and level shifters

Each entry: symptom, cause, fix. All were met in the runs of the first cut.

## Logic bench: 23 unknown outputs after reset
- Symptom: the reset test counted every output bit (23) as x right after reset.
- Cause: the bench started rst_n at 0 from time 0, so no falling edge ever reached the asynchronous
  reset; the flops stayed x until the first clock edge. A bench fault, not the RTL's.
- Fix: rst_n starts at 1 and falls at 5 ns, before any clock edge; unknown_outputs = 0 since.

## Logic bench: mismatches after a reset in the middle of a run
- Symptom: 9 mismatches, each just after a random asynchronous reset (RTL in RUN, model in OFF).
- Cause: the reset task released rst_n and returned; the next cycle waited for a falling edge, so the
  rising edge in between was never given to the reference model.
- Fix: the reset task clocks the model on the first edge after release and compares there.

## Flow: PDN rings outside the die
- Symptom: PDN-0351, rings do not fit by 6.4 um.
- Cause: CORE_MARGIN of 10 um, below the ring's width and spacing.
- Fix: the platform's 17.5 um.

## Flow: hold repair ran out of buffers
- Symptom: RSZ-0060 (max buffer count) in CTS after 103 hold buffers, hold WNS still -0.15 ns.
- Cause: set_clock_uncertainty 0.5 ns applied to hold as well as setup.
- Fix: -setup 0.5 ns, -hold 0.05 ns (the tree's skew is computed once it is built). Hold slack
  +0.124 ns at fast with no hold buffers beyond two.

## level_shift: a floating internal node with vddd absent
- Symptom: in the power-up run with vddd at 0, outb settled at 3.14 V instead of 3.3 V (tt).
- Cause: with both input pull-downs off, the low node (ab) was held only by leakage: the PMOS-only
  cross-coupled pair is not a static latch. At fast_hot it could drift and flip.
- Fix: weak cross-coupled NMOS (L 2, W 0.35) make a full static latch; they never fight the input
  pull-downs. outb = vdd since, at every corner.

## level_shift bench: 9 minutes for one corner
- Symptom: the bench took 9 min at tt.
- Cause: the input PULSE sources kept toggling through the 1 ms power-up transient (450,000 steps).
- Fix: finite PWL inputs (one pulse); 13 s since.

## ctrl_cosim_test: every timing measure failed
- Symptom: "Cannot evaluate vh" in each measure.
- Cause: .param vddd is not a vector inside .control.
- Fix: the deck measures the vddd node and derives its thresholds from it.
