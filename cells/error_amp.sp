* Pennant-APC error_amp: PMOS-input folded cascode with a degenerated pair, symmetric cascode load,
* level-shifting follower, NMOS common-source second stage, Miller cap_cmim with an hv NMOS nulling resistor
* biased from a replica of the second stage. Architecture "error_amp"; design review R2, R3, R4.
* Ports: vdd vss inp inn out ib run runb t14 .. t0
*   inp = vset (0.44-0.56 V), inn = sense (0.5 V at regulation); out = the sink gate; out rises when inp > inn
*   ib = 5 uA SOURCED by the bias block; run/runb/t[i] 3.3 V levels
* Loop gain held across codes: t[i] shorts degeneration segment i, so Gm rises ~5x from code 0 to 15 and
*   follows gm_sink * 0.04 * 20k/(k+1) (the loop gain outside the amplifier, ~26 at code 0, ~5 at code 15).
* While run is low: the second stage's drain switches open (out released to the driver's hold), and o1 is
*   tied to its replica level o1r (no wind-up; when run rises the stage starts balanced at the hold voltage).
* Supply ~100 uA (ib 5, bias 15, tails 10, load 10, follower 10, second stage 20, replica 25).
* Sizes from build/gmid (|VDS| = 1 V tables) and benches/error_amp_ol.sp.
.subckt error_amp vdd vss inp inn out ib run runb t14 t13 t12 t11 t10 t9 t8 t7 t6 t5 t4 t3 t2 t1 t0
* ---- bias ----
* ib diode (vbn1 = node ib): 5 uA in 5u/2u, gm/ID ~ 10; every NMOS source below mirrors it (L 2 um: r_out)
XMb1 ib ib vss vss sg13_hv_nmos w=5u l=2u
* PMOS reference: 5 uA from Mb2 into the Mb3 diode (vbp1), gm/ID ~ 10 at 8u/2u
XMb2 vbp1 ib vss vss sg13_hv_nmos w=5u l=2u
XMb3 vbp1 vbp1 vdd vdd sg13_hv_pmos w=8u l=2u
* PMOS cascode gate: 5 uA into a narrow long diode: VSG ~ VSG(cascode) + ~0.35 V of load VSD
XMb4 vbp2 ib vss vss sg13_hv_nmos w=5u l=2u
XMb5 vbp2 vbp2 vdd vdd sg13_hv_pmos w=1u l=4u
* NMOS cascode gate: 5 uA into a narrow long diode: VGS ~ VGS(cascode) + ~0.35 V of sink VDS
XMb6 vbn2 vbp1 vdd vdd sg13_hv_pmos w=8u l=2u
XMb7 vbn2 vbn2 vss vss sg13_hv_nmos w=1u l=6u
* ---- input stage: PMOS pair, 5 uA each from two tail sources, degeneration between the sources ----
* tails: 5 uA each (8u/2u, gm/ID ~ 10, VSDsat ~ 0.2 V)
XMta sa vbp1 vdd vdd sg13_hv_pmos w=8u l=2u
XMtb sb vbp1 vdd vdd sg13_hv_pmos w=8u l=2u
* pair: 20u/1u at 5 uA (0.25 uA/um, gm/ID ~ 13, gm ~ 65 uS, 1/gm ~ 15 kOhm << R/2); bulk on own source.
*   inn on the diode side (a), inp on the output side (b): out rises with inp
XM1a fa inn sa sa sg13_hv_pmos w=20u l=1u
XM1b fb inp sb sb sg13_hv_pmos w=20u l=1u
* degeneration: Gm = 1/(1/gm + R/2); R = 153 kOhm at code 15 to 892 kOhm at code 0 (Gm 12 uS to 2.2 uS):
*   GBW = Gm/(2 pi Cc) = 17 kHz at code 0 for a ~0.45 MHz loop crossover (R2); I_tail/Gm = 2.3 V at code 0
*   (>= 0.5 V: review R3). rppd w 0.5 um (~520 Ohm/um); switch i (10u/0.45u, Ron ~ 0.3 kOhm) shorts
*   segment i when t[i] is high.
XRfa sa n0 vss rppd w=0.5u l=146.8u b=0
XRd0 n0 n1 vss rppd w=0.5u l=693.2u b=0
XSd0 n0 t0 n1 vss sg13_hv_nmos w=10u l=0.45u
XRd1 n1 n2 vss rppd w=0.5u l=244.5u b=0
XSd1 n1 t1 n2 vss sg13_hv_nmos w=10u l=0.45u
XRd2 n2 n3 vss rppd w=0.5u l=129.3u b=0
XSd2 n2 t2 n3 vss sg13_hv_nmos w=10u l=0.45u
XRd3 n3 n4 vss rppd w=0.5u l=81.8u b=0
XSd3 n3 t3 n4 vss sg13_hv_nmos w=10u l=0.45u
XRd4 n4 n5 vss rppd w=0.5u l=57.2u b=0
XSd4 n4 t4 n5 vss sg13_hv_nmos w=10u l=0.45u
XRd5 n5 n6 vss rppd w=0.5u l=42.8u b=0
XSd5 n5 t5 n6 vss sg13_hv_nmos w=10u l=0.45u
XRd6 n6 n7 vss rppd w=0.5u l=33.6u b=0
XSd6 n6 t6 n7 vss sg13_hv_nmos w=10u l=0.45u
XRd7 n7 n8 vss rppd w=0.5u l=27.2u b=0
XSd7 n7 t7 n8 vss sg13_hv_nmos w=10u l=0.45u
XRd8 n8 n9 vss rppd w=0.5u l=22.6u b=0
XSd8 n8 t8 n9 vss sg13_hv_nmos w=10u l=0.45u
XRd9 n9 n10 vss rppd w=0.5u l=19.2u b=0
XSd9 n9 t9 n10 vss sg13_hv_nmos w=10u l=0.45u
XRd10 n10 n11 vss rppd w=0.5u l=16.5u b=0
XSd10 n10 t10 n11 vss sg13_hv_nmos w=10u l=0.45u
XRd11 n11 n12 vss rppd w=0.5u l=14.3u b=0
XSd11 n11 t11 n12 vss sg13_hv_nmos w=10u l=0.45u
XRd12 n12 n13 vss rppd w=0.5u l=12.6u b=0
XSd12 n12 t12 n13 vss sg13_hv_nmos w=10u l=0.45u
XRd13 n13 n14 vss rppd w=0.5u l=11.3u b=0
XSd13 n13 t13 n14 vss sg13_hv_nmos w=10u l=0.45u
XRd14 n14 n15 vss rppd w=0.5u l=10.1u b=0
XSd14 n14 t14 n15 vss sg13_hv_nmos w=10u l=0.45u
XRfb n15 sb vss rppd w=0.5u l=146.8u b=0
* ---- folding: NMOS sinks 10 uA each (10u/2u, VDS ~ 0.35 V), NMOS cascodes 5 uA (10u/1u, gm/ID ~ 15) ----
XMn1a fa ib vss vss sg13_hv_nmos w=10u l=2u
XMn1b fb ib vss vss sg13_hv_nmos w=10u l=2u
XMn2a da vbn2 fa vss sg13_hv_nmos w=10u l=1u
XMn2b o1c vbn2 fb vss sg13_hv_nmos w=10u l=1u
* ---- symmetric cascode load: PMOS 10u/2u mirror (gate on the left output da), 10u/1u cascodes ----
XMp3a pa da vdd vdd sg13_hv_pmos w=10u l=2u
XMp3b pb da vdd vdd sg13_hv_pmos w=10u l=2u
XMp4a da vbp2 pa vdd sg13_hv_pmos w=10u l=1u
XMp4b o1c vbp2 pb vdd sg13_hv_pmos w=10u l=1u
* ---- level-shifting follower: o1 (~1.6 V) down one VGS to ls (~0.75 V); 10 uA, 10u/1u, gm ~ 120 uS
*   (its pole gm5/C(ls) sits above 20 MHz) ----
XM5 vdd o1 ls vss sg13_hv_nmos w=10u l=1u
XM5b ls ib vss vss sg13_hv_nmos w=10u l=2u
* ---- second stage: NMOS CS 20 uA, 20u/1u (gm/ID ~ 12, gm2 ~ 240 uS): p2 ~ gm2/(2 pi C_gate) ~ 8 MHz
*   with the 3150 um sink gate (~4.5 pF) >= 5 x the 0.45 MHz crossover; PMOS source 32u/2u (4 x vbp1) ----
XM6 d6 ls vss vss sg13_hv_nmos w=20u l=1u
XM7 d7 vbp1 vdd vdd sg13_hv_pmos w=32u l=2u
* drain switches (10u/0.45u, gate = run): open while run is low so out is left to the driver's hold
XS6 out run d6 vss sg13_hv_nmos w=10u l=0.45u
XS7 d7 run out vss sg13_hv_nmos w=10u l=0.45u
* ---- Miller compensation: Cc 20 pF (cap_cmim 115 x 116 um, 1.5 fF/um2) through the nulling resistor Mz ----
XCc z out cap_cmim w=115u l=116u
* Mz: hv PMOS in triode between o1 and z (well on o1), Rz ~ 2/gm2 (>= 1.5/gm2 at every corner: LHP zero,
*   review R3). Its gate vz = o1r - VSG(Mzr): the replica puts Mz's source at o1's own level, so Rz
*   follows 1/gm2 over corners (an NMOS here would need o1 + VGS ~ 3.05 V at ss, -40 C: above a 3.0 V vdd)
XMz z vz o1 o1 sg13_hv_pmos w=5u l=1u
* replica of the second stage: Mr7 sources 25 uA into o1r; 22.5 uA go down M5r and M6r (1 uA/um, the density
*   of M5 and M6), so o1r = VGS5 + VGS6 = o1's balanced level; 25 uA (not 5) so that o1r stays stiff while it
*   charges the 20 pF Miller cap through the run-low switches as VDD still ramps (ramp bench: with 5 uA o1 lagged
*   0.36 V below its balanced level at run and the gate jumped 0.3 V, laser to the clamp; docs/failures.md);
*   2.5 uA go through the PMOS diode Mzr (1u/2u, Vov ~ 0.35 V) into the vbn1 sink Mzs, setting vz;
*   Rz ~ (W/L)zr * Vov / (2 * I_zr * (W/L)z); measured Rz*gm2 = 1.85 (slow_cold) to 1.96 (fast_hot)
XMr7 o1r vbp1 vdd vdd sg13_hv_pmos w=40u l=2u
XM5r o1r o1r lsr vss sg13_hv_nmos w=22.5u l=1u
XM6r lsr lsr vss vss sg13_hv_nmos w=22.5u l=1u
XMzr vz vz o1r o1r sg13_hv_pmos w=1u l=2u
XMzs vz ib vss vss sg13_hv_nmos w=2.5u l=2u
* ---- run low: tie o1 to o1r (transmission gate, wide: it carries Cc's charging current) so that the second
*   stage starts balanced at the hold voltage when run rises ----
XSo1n o1 runb o1r vss sg13_hv_nmos w=10u l=0.45u
XSo1p o1 run o1r vdd sg13_hv_pmos w=20u l=0.45u
* the first stage's output o1c reaches o1 only while run is high; while run is low it rests on da (the load's
*   own diode level), so its offset current at the dumped inputs cannot pull o1 off the replica level
XSsn o1c run o1 vss sg13_hv_nmos w=2u l=0.45u
XSsp o1c runb o1 vdd sg13_hv_pmos w=4u l=0.45u
XSdn o1c runb da vss sg13_hv_nmos w=2u l=0.45u
XSdp o1c run da vdd sg13_hv_pmos w=4u l=0.45u
* estimated wire loads (kit cparasitic): the output line to the driver, the input lines
XCwo out vss cparasitic c=50f
XCwn inn vss cparasitic c=20f
XCwp inp vss cparasitic c=20f
.ends error_amp
