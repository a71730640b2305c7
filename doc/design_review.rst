Design review: cases of the second review
=========================================

The second review of the plan (issue 4) found the cases below by reading the plan; each held for the plan
and is mended in the first cut. The project's review table, docs/review.md, carries them as S1 to S3 with the
runs that show them mended; figures are from the schematic.

1. VDD good before the bandgap regulates
   The supervisor's only gate was bias_ok, which rises near 1.8 V, while vref_sv is near zero until the
   bandgap starts, so the VDD divider exceeded it early and run could rise with the laser short of headroom.
   The bandgap now gives bg_ok (its npn stacks conduct, its amplifier is not railed, its core legs have
   headroom), and vdd_ok is gated by bias_ok and bg_ok. Row sv_run_low holds run below 0.5 V while VDD is
   under 2.6 V on 1 ms and 10 us ramps (supervisor bench: at most 0.11 V at every corner).

2. Current clamp following the beta multiplier's current
   A clamp referenced to ib would sit near 13.4 mA cold and 20.6 mA hot. The driver's clamp replica is now
   fed from izc, a temperature-flat leg of the bandgap (within 1.2 % of its 27 C value over -40 to 85 C).
   Row clamp_current: 15.7, 17.1 and 18.4 mA at slow_cold, tt and fast_hot.

3. A second, stuck state of the bandgap
   With resistors across both stacks, equal mirror currents in equal resistors balance the amplifier with no
   npn conducting. The start-up now senses the stacks' own current (against a replica of 0.85 R2) and injects
   into the core until they conduct. The bandgap_start bench runs with amplifier offsets of +10 mV and -10 mV,
   at 1 us and 1000 us ramps, against a separately forced operating point: ratio 1.0000 at every corner.
