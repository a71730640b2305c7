* Pennant-APC softstart: series switch, rppd and cap_cmim between the bandgap tap and the amplifier's inp.
* Ports: vset_raw vset run runb vss
*   vset_raw: the bandgap's trimmed tap (0.44-0.56 V, ~10-20 kOhm source); vset: to error_amp inp (gate only)
*   run/runb: 3.3 V levels. run high: vset follows vset_raw with tau ~ 1 us; run low: switch open, vset
*   dumped to 0 (the dump is delayed ~15 ns behind runb so the series switch opens first; the dump never
*   pulls current through the tap)
* tau = (R_src + R + Ron) * C = (15k + 200k + 2k) * 4.6 pF = 1.0 us at tt; wcs (+10 % R, +10 % C):
*   ~1.2 us (<= 1.3 us). A large R against the tap's 10-20 kOhm keeps the charging load small when run rises
*   (vset_raw dips 0.5 V * R_src / (R_src + R) ~ 35 mV, recovering with tau) and tau nearly independent of
*   R_src; the RC is a 160 kHz low-pass on the reference's noise (kT/C ~ 30 uV rms).
.subckt softstart vset_raw vset run runb vss
* series switch: hv NMOS at ~0.5 V (VGS ~2.5 V at run = 3.0 V; a PMOS would sit below its VT here and the
*   cell has no vdd for its well): 1u/0.45u, Ron ~ 2 kOhm (~4 % of R, counted in tau), small for low
*   gate feedthrough into the tap
XSn vset_raw run sw vss sg13_hv_nmos w=1u l=0.45u
* R: 200 kOhm rppd, w 1 um (260 Ohm/sq -> 769 um, folded), wide for low 1/f noise
XR sw vset vss rppd w=1u l=769u b=0
* C: 4.6 pF cap_cmim, 55.4 x 55.4 um (1.5 fF/um2)
XC vset vss cap_cmim w=55.4u l=55.4u
* dump: 2u/0.45u hv NMOS (Ron ~ 1 kOhm: vset to 0 in ~50 ns); its gate follows runb through a 15 ns
*   RC (rppd 200 kOhm into a 74 fF cap_cmim) so it turns on after the series switch has opened
XRd runb dg vss rppd w=0.5u l=385u b=0
XCd dg vss cap_cmim w=7u l=7u
XMd vset dg vss vss sg13_hv_nmos w=2u l=0.45u
.ends softstart
