* Pennant-APC driver: cascoded hv NMOS laser sink with gate hold and replica current clamp.
* Ports: vdd ld_k gate vss ib izc run runb ilim
*   gate  from error_amp (the sink gate)
*   ib    5 uA SOURCED by the bias block (beta multiplier: rises ~1.5x from -40 to 85 C)
*   izc   5 uA SOURCED by the bandgap (V/R of rppd: temperature-flat, follows the res corner +-11 %)
*   run/runb 3.3 V levels (run is not needed here: the hold switch uses runb); ilim 3.3 V logic, high
*   while the clamp holds the gate
* Sizes from build/gmid (hv NMOS, L 0.45 um) and the runs of benches/driver_clamp.sp. Every device of the
* power path and its replicas is built from the same 1 um x 0.45 um finger: narrow hv NMOS carry 1.25x (tt) to
* 1.95x (ss, -40 C) more current per um at 2 um than at 10 um, so only equal fingers give a corner-proof ratio.
* Bias: ib and izc only (<= 10 uA); the clamp's comparator draws current only while the clamp is active.
.subckt driver vdd ld_k gate vss ib izc run runb ilim
* ---- power path: main sink under a cascode ----
* main: 3150 fingers of 1 um; 15 mA -> 4.8 uA/um (gm/ID ~ 9, VDSsat ~ 0.15 V at tt); at the 25 uA code
*   (1.6 mA, 0.5 uA/um) gm/ID ~ 20: gm_sink ~ 33 mS sets the loop gain outside the amplifier (~26 at code 0)
XMm nc gate vss vss sg13_hv_nmos w=3150u l=0.45u ng=3150
* cascode: same array; its gate (node ib) sits ~0.3 V above its VGS at 15 mA so the main keeps ~0.3 V of
*   VDS and the pair needs < 0.7 V total at 15 mA (laser headroom 0.74 V at 3.0 V, -40 C); measured
*   (driver_clamp, 2 % droop): 0.44 V tt, 0.55 V slow_cold, 0.64 V fast_hot
XMc ld_k ib nc vss sg13_hv_nmos w=3150u l=0.45u ng=3150
* ---- bias stack on ib (5 uA): V(ib) = VGS(hold replica) + VGS(cascode-bias replica) ----
* cascode-bias replica: 40 fingers at 5 uA = 0.125 uA/um (gm/ID ~ 24), a lower density than the cascode at
*   15 mA, so V(ib) - VGS_casc(15 mA) leaves ~0.3 V on the main device
XMcr ib ib vh vss sg13_hv_nmos w=40u l=0.45u ng=40
* hold replica 1:30 of the main (105 fingers): ib = 5 uA here is 0.15 mA in the sink, below the lowest
*   laser threshold (0.33 mA at -40 C): no light, little dead zone (review R4); ib's 1.5x drift keeps it
*   at 0.12-0.18 mA
XMh vh vh vss vss sg13_hv_nmos w=105u l=0.45u ng=105
* hold switch: ties the gate to vh while run is low (VGS ~2.4 V, Ron ~ 2 kOhm, no DC current)
XSh gate runb vh vss sg13_hv_nmos w=2u l=0.45u
* ---- replica clamp on izc (review R5; second-review case 2) ----
* one finger of the sink and one of its cascode, 1:3150: the replica sinks izc + I_px when the sink
*   carries 3150 x 5.5 uA = 17.3 mA at tt (15.6 mA at wcs izc 4.55 uA, 19.4 mA at bcs 5.56 uA);
*   measured in the loop: 17.1 / 15.7 / 18.4 mA at tt / slow_cold / fast_hot. Below
*   that it takes less than izc and node izc rises to the bandgap source's compliance (vdd): Mpx, Mpc off.
XMrc izc ib xr vss sg13_hv_nmos w=1u l=0.45u ng=1
XMr xr gate vss vss sg13_hv_nmos w=1u l=0.45u ng=1
* comparator: Mpx (diode) takes the replica's excess over izc, Mpc copies it x4, Mcl mirrors x10 onto the
*   gate: k*m = 40 sinks the amplifier's 20 uA pull-up with I_px = 0.5 uA (counted in the ratio above;
*   its +-25 % drift with ib moves the clamp +-2 %). k*m <= 90 keeps the clamp loop's second pole
*   (gm_px / C_izc, ~15 MHz) above its crossover (gm_r * k * m / C_gate)
XMpx izc izc vdd vdd sg13_hv_pmos w=1u l=1u
XMpc y izc vdd vdd sg13_hv_pmos w=4u l=1u ng=4
XMy y y vss vss sg13_hv_nmos w=1u l=1u
XMcl gate y vss vss sg13_hv_nmos w=10u l=1u ng=10
* ilim: 4x copy of Mpx (~2 uA while clamping) against a 2-finger copy of the hold replica (2/105 of ib,
*   ~0.1 uA): high only while the replica's excess flows; falls in ~1 us when the clamp lets go
XMpi ilim izc vdd vdd sg13_hv_pmos w=4u l=1u ng=4
XMil ilim vh vss vss sg13_hv_nmos w=2u l=0.45u ng=2
* estimated wire loads (kit cparasitic): the sink gate bus over the array, the drain bus
XCwg gate vss cparasitic c=100f
XCwd ld_k vss cparasitic c=200f
.ends driver
