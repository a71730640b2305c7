* bandgap: stacked-dVBE bandgap core of Pennant-APC (3.3 V domain).
*
* Two stacks of two diode-connected npn13G2 (A: 1+1, B: 8+8 separate unit instances for a common-centroid
* array) put 2*VT*ln(8) = 107 mV (27 C) across R1. The amplifier holds va = vb; rppd R2 across each stack adds
* the CTAT current 2*VBE/R2, so each branch carries I = 2*VT*ln8/R1 + 2*VBE/R2, which is flat in temperature
* once multiplied by an rppd string of the same material. R2/R1 = 6.6 centres the curvature at tt.
* A cascoded PMOS mirror (gate vbp, cascode gate vcb) copies I into: the 32-tap geometric string (vset_raw
* through a 5-level NMOS tree), an untrimmed rppd for vref_sv, the izc output and a half-size start-up
* replica. Start-up: a comparator checks that the npn stacks themselves conduct (branch current I_A against
* the current va/R2 in R2A, through a replica of 0.85*R2 fed with I_A/2) and, until they do, injects 1.25 uA
* into va so the amplifier turns the mirror on whatever its offset. bg_ok = stacks conduct AND amplifier not
* railed AND the core legs have headroom (vdd - va).
* Currents at tt (bandgap bench): 40.4 uA from vdd (izc's 5 uA included), 43.8 uA at fast_hot, 37.6 uA at
* slow_cold; ib (5 uA) comes in from the bias block on top of that.
* No npn13G2 sees more than VBE (< 1 V) from collector to emitter: every one is diode-connected.
.subckt bandgap vdd vss ib trim4 trim3 trim2 trim1 trim0 trimb4 trimb3 trimb2 trimb1 trimb0 vset_raw vref_sv bg_ok izc

* ---- bias from ib (5 uA sourced in by the bias block) ----
* diode: gm/ID 12 at 5 uA (L=2 table: 0.41 uA/um), VGS 0.70 V at tt, 0.81 V at ss -40 C
XMNB ib ib vss vss sg13_hv_nmos w=12u l=2u
* amplifier tail: half of the diode, 2.5 uA
XMNT tail ib vss vss sg13_hv_nmos w=6u l=2u
* second-stage load: equal to the diode, 5 uA
XMN2L vbp ib vss vss sg13_hv_nmos w=12u l=2u
* cascode bias: quarter of the diode, 1.25 uA into a weak PMOS diode; vcb = vdd - 1.63 V at tt, so each
* mirror device keeps VSD = 0.5-0.6 V (Vdsat about 0.25 V) and its cascode still saturates at va = 1.55 V, 3.0 V
XMNCB vcb ib vss vss sg13_hv_nmos w=3u l=2u
XMPCB vcb vcb vdd vdd sg13_hv_pmos w=1u l=10u

* ---- amplifier: NMOS-input two-stage (inputs at 2*VBE = 1.2-1.55 V) ----
* input pair: 1.25 uA each, gm/ID about 17 at L=4 (0.08 uA/um); 64 um2 each for a sigma(VT) near 1 mV.
* Offset counts half: va - vb = Vos moves the PTAT part 2*VT*ln8 (107 mV), not VT*ln8, so 1 mV of offset
* is 0.9% of the PTAT current and about 0.33% of vset (the PTAT part is 35% of I).
XMA1 o1d va sa1 vss sg13_hv_nmos w=16u l=4u
XMA2 o1 vb sa2 vss sg13_hv_nmos w=16u l=4u
* degeneration 100 kohm (rppd, tracks R1/R2): gm_eff = 7 uS instead of 25 uS, so the loop crosses over near
* 0.4 MHz with 4 pF instead of 4 MHz with 2 pF; 0.125 V drop keeps the tail at 0.45 V (tt), 0.3 V (ff hot)
XRD1 sa1 tail vss rppd w=1u l=389u
XRD2 sa2 tail vss rppd w=1u l=389u
* first-stage load: gm/ID about 6.5 at 1.25 uA (L=4, 0.31 uA/um), gm/gds > 1500
XMPL1 o1d o1d vdd vdd sg13_hv_pmos w=4u l=4u
XMPL2 o1 o1d vdd vdd sg13_hv_pmos w=4u l=4u
* second stage: 4 x the load at the same VSG, so 5 uA = XMN2L's current (no systematic offset); gm2 = 35 uS
XMP2 vbp o1 vdd vdd sg13_hv_pmos w=16u l=4u
* Miller compensation: 4 pF cap_cmim with an 80 kohm rppd nulling resistor (2.8/gm2): left-half-plane zero
XRZ vbp ccz vss rppd w=1u l=311u
XCC ccz o1 cap_cmim w=52u l=52u

* ---- cascoded PMOS mirror (gate vbp, cascode gate vcb) ----
* unit: w=20 l=4, 5 uA, gm/ID about 7 (0.25 uA/um), VSG 0.95 V tt / 1.0 V ss -40 C; cascode w=14 l=1,
* gm/ID about 10: the core (va 1.2-1.55 V) and the string (0.44-0.57 V) see the same mirror VSD (R11)
XMA ca vbp vdd vdd sg13_hv_pmos w=20u l=4u
XMAC va vcb ca vdd sg13_hv_pmos w=14u l=1u
XMB cb vbp vdd vdd sg13_hv_pmos w=20u l=4u
XMBC vb vcb cb vdd sg13_hv_pmos w=14u l=1u
* string leg
XMS cs vbp vdd vdd sg13_hv_pmos w=20u l=4u
XMSC t31 vcb cs vdd sg13_hv_pmos w=14u l=1u
* vref_sv leg
XMV cv vbp vdd vdd sg13_hv_pmos w=20u l=4u
XMVC vref_sv vcb cv vdd sg13_hv_pmos w=14u l=1u
* izc leg: 5 uA sourced into the driver's clamp replica (0.5-1.5 V at its pin)
XMZ cz vbp vdd vdd sg13_hv_pmos w=20u l=4u
XMZC izc vcb cz vdd sg13_hv_pmos w=14u l=1u
* start-up replica leg: half a unit, I_A/2
XMR cr vbp vdd vdd sg13_hv_pmos w=10u l=4u
XMRC tapr vcb cr vdd sg13_hv_pmos w=7u l=1u

* ---- core: stacks, R1, R2 ----
* stack A: 1 + 1 npn13G2 at about 1.7 uA each level at 27 C (the rest of 5 uA flows in R2A)
XQA1 va va ma vss npn13G2
XQA2 ma ma vss vss npn13G2
* stack B: 8 + 8 npn13G2, N = 8: dVBE = VT*ln8 = 53.5 mV per level, 107 mV across R1
XQB11 xb xb mb vss npn13G2
XQB12 xb xb mb vss npn13G2
XQB13 xb xb mb vss npn13G2
XQB14 xb xb mb vss npn13G2
XQB15 xb xb mb vss npn13G2
XQB16 xb xb mb vss npn13G2
XQB17 xb xb mb vss npn13G2
XQB18 xb xb mb vss npn13G2
XQB21 mb mb vss vss npn13G2
XQB22 mb mb vss vss npn13G2
XQB23 mb mb vss vss npn13G2
XQB24 mb mb vss vss npn13G2
XQB25 mb mb vss vss npn13G2
XQB26 mb mb vss vss npn13G2
XQB27 mb mb vss vss npn13G2
XQB28 mb mb vss vss npn13G2
* R1 = 63.5 kohm (w=1, 247 um): PTAT current 107 mV / 63.5 k = 1.7 uA at 27 C
XR1 vb xb vss rppd w=1u l=247u
* R2 = 419 kohm across each stack: CTAT 2*VBE/R2 = 3.2 uA at 27 C; R2/R1 = 6.6 puts the vset curvature's
* peak near 10 C (box drift about 7 ppm/C at tt). In stack A its midpoint sits on ma, so each half lies
* across one npn (same currents, and ma is never a floating node at zero current); ma = va/2 feeds the
* start-up comparator.
XR2A1 va ma vss rppd w=1u l=815u
XR2A2 ma vss vss rppd w=1u l=815u
XR2B1 vb r2bm vss rppd w=1u l=815u
XR2B2 r2bm vss vss rppd w=1u l=815u

* ---- vref_sv: untrimmed 0.50 V, unloaded (the supervisor's comparator gate only) ----
* 100.4 kohm, the string's value below tap 16
XRV vref_sv vss vss rppd w=1u l=390.5u

* ---- start-up and bg_ok ----
* replica: I_A/2 into 0.85*R2 (356 kohm), so tapr = (I_A/2)*(0.85*R2) = 0.425*I_A*R2 against ma = va/2 = 0.5*I_R2*R2.
* tapr > ma once I_A > 1.18*I_R2, i.e. once the stacks carry 18% of R2's current (nominal: 37% at -40 C,
* more when hot). With no stack current tapr = 0.85*ma: the comparator holds the start-up on.
XRR tapr vss vss rppd w=1u l=1385u
* comparator: PMOS pair (inputs 0-0.9 V, fine down to 0 V while the core is off), 1.25 uA tail from vcb
XMCT ctail vcb vdd vdd sg13_hv_pmos w=1u l=10u
XMC1 c1 ma ctail vdd sg13_hv_pmos w=8u l=2u
XMC2 oc tapr ctail vdd sg13_hv_pmos w=8u l=2u
* load mirror skewed 0.7:1, so equal inputs (all off, 0 V) read as "stacks not conducting" (about 12 mV)
XMCL1 c1 c1 vss vss sg13_hv_nmos w=4u l=4u
XMCL2 oc c1 vss vss sg13_hv_nmos w=2.8u l=4u
* gain stage to 3.3 V logic: ok1 high = stacks conduct; its 1.25 uA load flows only while ok1 is low
XMG ok1 oc vss vss sg13_hv_nmos w=2u l=1u
XMGL ok1 vcb vdd vdd sg13_hv_pmos w=1u l=10u
* no-bias detector: nob is high while ib is absent (a 0.1-0.5 uA long PMOS against a 1.25 uA copy of ib)
* and then holds ok1 low, so at low VDD or before the bias block starts ok1 cannot float high
XMNOBP nob vss vdd vdd sg13_hv_pmos w=0.5u l=100u
XMNOBN nob ib vss vss sg13_hv_nmos w=3u l=2u
XMOKPD ok1 nob vss vss sg13_hv_nmos w=1u l=1u
* injector: while ok1 is low, 1.25 uA (a copy of XMGL) flows into va. With the core off that lifts va by
* about 0.4 V against vb = 0, far beyond any amplifier offset, so the amplifier itself turns the mirror on;
* it stops once stack B carries 18% of R2's current (stack B gets no injected current).
XMINJ1 inj1 vcb vdd vdd sg13_hv_pmos w=1u l=10u
XMINJ2 va ok1 inj1 vdd sg13_hv_pmos w=1u l=1u
* regulation sense: a quarter-unit copy of the mirror (1.25 uA while the loop regulates) against 2.5 uA from
* ib. While the amplifier is railed (start-up, or VDD too low for the mirror) vbp sits far below vdd - VSG,
* the copy carries many times 2.5 uA and dreg goes high.
XMPD dreg vbp vdd vdd sg13_hv_pmos w=5u l=4u
XMND dreg ib vss vss sg13_hv_nmos w=6u l=2u
* headroom sense: the core legs (output at va) keep their current only while vdd - va exceeds both VSDs
* (about 0.4 V at ss -40 C, from the DC line sweep). A PMOS with its gate on va conducts once vdd - va passes
* its threshold (about 0.8 V at ss -40 C, less elsewhere; always above that need) and then beats a 0.6 uA
* copy of ib.
XMPH hr va vdd vdd sg13_hv_pmos w=8u l=2u
XMNH hr ib vss vss sg13_hv_nmos w=1.5u l=2u
XMHIP hrb hr vdd vdd sg13_hv_pmos w=1u l=1u
XMHIN hrb hr vss vss sg13_hv_nmos w=1u l=1u
* bg_ok = ok1 AND NOT dreg AND hr = NOR(okb, dreg, hrb): the stacks conduct, the loop regulates and the
* legs have headroom
XMI2P okb ok1 vdd vdd sg13_hv_pmos w=1u l=1u
XMI2N okb ok1 vss vss sg13_hv_nmos w=1u l=1u
XMNR1 bg_ok okb vss vss sg13_hv_nmos w=1u l=1u
XMNR2 bg_ok dreg vss vss sg13_hv_nmos w=1u l=1u
XMNR3 bg_ok hrb vss vss sg13_hv_nmos w=1u l=1u
XMPR1 nor1 okb vdd vdd sg13_hv_pmos w=3u l=1u
XMPR2 nor2 dreg nor1 vdd sg13_hv_pmos w=3u l=1u
XMPR3 bg_ok hrb nor2 vdd sg13_hv_pmos w=3u l=1u

* ---- 32-tap geometric string: tap k = 100.4 kohm * 1.008^(k-16); 5 uA gives 0.50 V * 1.008^(k-16) ----
* R8: every step is 0.8% of its tap. Segments w=2u (35 ohm of ends, -950 ppm/C, is under 5% of each
* segment), the bottom resistor w=1u; lengths from this kit's rppd at 27 C (129.22 ohm/um + 35.05 ohm at w=2u,
* 256.92 ohm/um + 70.0 ohm at w=1u).
XRT0 t0 vss vss rppd w=1u l=343.735u   $ 88.382 kohm below tap 0
XRT1 t1 t0 vss rppd w=2u l=5.200u   $ 707.1 ohm, tap 1 = 89.089 kohm
XRT2 t2 t1 vss rppd w=2u l=5.244u   $ 712.7 ohm, tap 2 = 89.802 kohm
XRT3 t3 t2 vss rppd w=2u l=5.288u   $ 718.4 ohm, tap 3 = 90.520 kohm
XRT4 t4 t3 vss rppd w=2u l=5.333u   $ 724.2 ohm, tap 4 = 91.245 kohm
XRT5 t5 t4 vss rppd w=2u l=5.378u   $ 730.0 ohm, tap 5 = 91.975 kohm
XRT6 t6 t5 vss rppd w=2u l=5.423u   $ 735.8 ohm, tap 6 = 92.710 kohm
XRT7 t7 t6 vss rppd w=2u l=5.468u   $ 741.7 ohm, tap 7 = 93.452 kohm
XRT8 t8 t7 vss rppd w=2u l=5.514u   $ 747.6 ohm, tap 8 = 94.200 kohm
XRT9 t9 t8 vss rppd w=2u l=5.561u   $ 753.6 ohm, tap 9 = 94.953 kohm
XRT10 t10 t9 vss rppd w=2u l=5.607u   $ 759.6 ohm, tap 10 = 95.713 kohm
XRT11 t11 t10 vss rppd w=2u l=5.654u   $ 765.7 ohm, tap 11 = 96.479 kohm
XRT12 t12 t11 vss rppd w=2u l=5.702u   $ 771.8 ohm, tap 12 = 97.250 kohm
XRT13 t13 t12 vss rppd w=2u l=5.750u   $ 778.0 ohm, tap 13 = 98.028 kohm
XRT14 t14 t13 vss rppd w=2u l=5.798u   $ 784.2 ohm, tap 14 = 98.813 kohm
XRT15 t15 t14 vss rppd w=2u l=5.846u   $ 790.5 ohm, tap 15 = 99.603 kohm
XRT16 t16 t15 vss rppd w=2u l=5.895u   $ 796.8 ohm, tap 16 = 100.400 kohm
XRT17 t17 t16 vss rppd w=2u l=5.945u   $ 803.2 ohm, tap 17 = 101.203 kohm
XRT18 t18 t17 vss rppd w=2u l=5.994u   $ 809.6 ohm, tap 18 = 102.013 kohm
XRT19 t19 t18 vss rppd w=2u l=6.044u   $ 816.1 ohm, tap 19 = 102.829 kohm
XRT20 t20 t19 vss rppd w=2u l=6.095u   $ 822.6 ohm, tap 20 = 103.652 kohm
XRT21 t21 t20 vss rppd w=2u l=6.146u   $ 829.2 ohm, tap 21 = 104.481 kohm
XRT22 t22 t21 vss rppd w=2u l=6.197u   $ 835.8 ohm, tap 22 = 105.317 kohm
XRT23 t23 t22 vss rppd w=2u l=6.249u   $ 842.5 ohm, tap 23 = 106.159 kohm
XRT24 t24 t23 vss rppd w=2u l=6.301u   $ 849.3 ohm, tap 24 = 107.008 kohm
XRT25 t25 t24 vss rppd w=2u l=6.354u   $ 856.1 ohm, tap 25 = 107.864 kohm
XRT26 t26 t25 vss rppd w=2u l=6.407u   $ 862.9 ohm, tap 26 = 108.727 kohm
XRT27 t27 t26 vss rppd w=2u l=6.460u   $ 869.8 ohm, tap 27 = 109.597 kohm
XRT28 t28 t27 vss rppd w=2u l=6.514u   $ 876.8 ohm, tap 28 = 110.474 kohm
XRT29 t29 t28 vss rppd w=2u l=6.568u   $ 883.8 ohm, tap 29 = 111.358 kohm
XRT30 t30 t29 vss rppd w=2u l=6.623u   $ 890.9 ohm, tap 30 = 112.249 kohm
XRT31 t31 t30 vss rppd w=2u l=6.678u   $ 898.0 ohm, tap 31 = 113.147 kohm
* ---- 5-level binary tree: trim0 at the taps, trim4 (MSB) at vset_raw; code k = 16*trim4 + ... + trim0 ----
* hv NMOS switches, gate at 3.3 V when on (VGS 2.7-3.1 V at 0.44-0.57 V: about 2 kohm each, 10 kohm for five
* in series, against the tap's own 88-113 kohm). vset_raw feeds only a capacitive softstart: no DC flows.
XS0_0 t0 trimb0 n1_0 vss sg13_hv_nmos w=1u l=0.45u
XS0_1 t1 trim0 n1_0 vss sg13_hv_nmos w=1u l=0.45u
XS0_2 t2 trimb0 n1_1 vss sg13_hv_nmos w=1u l=0.45u
XS0_3 t3 trim0 n1_1 vss sg13_hv_nmos w=1u l=0.45u
XS0_4 t4 trimb0 n1_2 vss sg13_hv_nmos w=1u l=0.45u
XS0_5 t5 trim0 n1_2 vss sg13_hv_nmos w=1u l=0.45u
XS0_6 t6 trimb0 n1_3 vss sg13_hv_nmos w=1u l=0.45u
XS0_7 t7 trim0 n1_3 vss sg13_hv_nmos w=1u l=0.45u
XS0_8 t8 trimb0 n1_4 vss sg13_hv_nmos w=1u l=0.45u
XS0_9 t9 trim0 n1_4 vss sg13_hv_nmos w=1u l=0.45u
XS0_10 t10 trimb0 n1_5 vss sg13_hv_nmos w=1u l=0.45u
XS0_11 t11 trim0 n1_5 vss sg13_hv_nmos w=1u l=0.45u
XS0_12 t12 trimb0 n1_6 vss sg13_hv_nmos w=1u l=0.45u
XS0_13 t13 trim0 n1_6 vss sg13_hv_nmos w=1u l=0.45u
XS0_14 t14 trimb0 n1_7 vss sg13_hv_nmos w=1u l=0.45u
XS0_15 t15 trim0 n1_7 vss sg13_hv_nmos w=1u l=0.45u
XS0_16 t16 trimb0 n1_8 vss sg13_hv_nmos w=1u l=0.45u
XS0_17 t17 trim0 n1_8 vss sg13_hv_nmos w=1u l=0.45u
XS0_18 t18 trimb0 n1_9 vss sg13_hv_nmos w=1u l=0.45u
XS0_19 t19 trim0 n1_9 vss sg13_hv_nmos w=1u l=0.45u
XS0_20 t20 trimb0 n1_10 vss sg13_hv_nmos w=1u l=0.45u
XS0_21 t21 trim0 n1_10 vss sg13_hv_nmos w=1u l=0.45u
XS0_22 t22 trimb0 n1_11 vss sg13_hv_nmos w=1u l=0.45u
XS0_23 t23 trim0 n1_11 vss sg13_hv_nmos w=1u l=0.45u
XS0_24 t24 trimb0 n1_12 vss sg13_hv_nmos w=1u l=0.45u
XS0_25 t25 trim0 n1_12 vss sg13_hv_nmos w=1u l=0.45u
XS0_26 t26 trimb0 n1_13 vss sg13_hv_nmos w=1u l=0.45u
XS0_27 t27 trim0 n1_13 vss sg13_hv_nmos w=1u l=0.45u
XS0_28 t28 trimb0 n1_14 vss sg13_hv_nmos w=1u l=0.45u
XS0_29 t29 trim0 n1_14 vss sg13_hv_nmos w=1u l=0.45u
XS0_30 t30 trimb0 n1_15 vss sg13_hv_nmos w=1u l=0.45u
XS0_31 t31 trim0 n1_15 vss sg13_hv_nmos w=1u l=0.45u
XS1_0 n1_0 trimb1 n2_0 vss sg13_hv_nmos w=1u l=0.45u
XS1_1 n1_1 trim1 n2_0 vss sg13_hv_nmos w=1u l=0.45u
XS1_2 n1_2 trimb1 n2_1 vss sg13_hv_nmos w=1u l=0.45u
XS1_3 n1_3 trim1 n2_1 vss sg13_hv_nmos w=1u l=0.45u
XS1_4 n1_4 trimb1 n2_2 vss sg13_hv_nmos w=1u l=0.45u
XS1_5 n1_5 trim1 n2_2 vss sg13_hv_nmos w=1u l=0.45u
XS1_6 n1_6 trimb1 n2_3 vss sg13_hv_nmos w=1u l=0.45u
XS1_7 n1_7 trim1 n2_3 vss sg13_hv_nmos w=1u l=0.45u
XS1_8 n1_8 trimb1 n2_4 vss sg13_hv_nmos w=1u l=0.45u
XS1_9 n1_9 trim1 n2_4 vss sg13_hv_nmos w=1u l=0.45u
XS1_10 n1_10 trimb1 n2_5 vss sg13_hv_nmos w=1u l=0.45u
XS1_11 n1_11 trim1 n2_5 vss sg13_hv_nmos w=1u l=0.45u
XS1_12 n1_12 trimb1 n2_6 vss sg13_hv_nmos w=1u l=0.45u
XS1_13 n1_13 trim1 n2_6 vss sg13_hv_nmos w=1u l=0.45u
XS1_14 n1_14 trimb1 n2_7 vss sg13_hv_nmos w=1u l=0.45u
XS1_15 n1_15 trim1 n2_7 vss sg13_hv_nmos w=1u l=0.45u
XS2_0 n2_0 trimb2 n3_0 vss sg13_hv_nmos w=1u l=0.45u
XS2_1 n2_1 trim2 n3_0 vss sg13_hv_nmos w=1u l=0.45u
XS2_2 n2_2 trimb2 n3_1 vss sg13_hv_nmos w=1u l=0.45u
XS2_3 n2_3 trim2 n3_1 vss sg13_hv_nmos w=1u l=0.45u
XS2_4 n2_4 trimb2 n3_2 vss sg13_hv_nmos w=1u l=0.45u
XS2_5 n2_5 trim2 n3_2 vss sg13_hv_nmos w=1u l=0.45u
XS2_6 n2_6 trimb2 n3_3 vss sg13_hv_nmos w=1u l=0.45u
XS2_7 n2_7 trim2 n3_3 vss sg13_hv_nmos w=1u l=0.45u
XS3_0 n3_0 trimb3 n4_0 vss sg13_hv_nmos w=1u l=0.45u
XS3_1 n3_1 trim3 n4_0 vss sg13_hv_nmos w=1u l=0.45u
XS3_2 n3_2 trimb3 n4_1 vss sg13_hv_nmos w=1u l=0.45u
XS3_3 n3_3 trim3 n4_1 vss sg13_hv_nmos w=1u l=0.45u
XS4_0 n4_0 trimb4 vset_raw vss sg13_hv_nmos w=1u l=0.45u
XS4_1 n4_1 trim4 vset_raw vss sg13_hv_nmos w=1u l=0.45u
.ends bandgap
