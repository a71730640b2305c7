* supervisor: VDD-good comparator with hysteresis, gated by bias_ok and bg_ok; run = drv_en AND vdd_ok.
* vdd_ok (port) is the 1.2 V copy for apc_ctrl; run, runb and the internal ok are 3.3 V logic.
* Trip: VDD divider tap against vref_sv (0.50 V, untrimmed, unloaded: it only meets MOS gates).
*   rising 2.70 V: tap/VDD = 0.5/2.70 with rb2 shorted (ok low); falling 2.60 V: tap/VDD = 0.5/2.60.
* ib: 5 uA sourced by the bias into this cell; it is the comparator's tail directly (no mirror).
* Supply: ib 5 uA + divider 2.3-2.8 uA + second stage 1.5-2 uA; logic static CMOS. Bench: 8.9-10.1 uA.
.subckt supervisor vdd vddd vss ib bias_ok bg_ok vref_sv drv_en vdd_ok run runb

* ---- Divider: rppd only (ratio-defined, the res corner cancels), 1.30 Mohm: 2.0 uA at 2.6 V ----
* rt 1.046 Mohm (20 segments of 102.3 um, w 0.5: about 4000 squares)
xrt vdd tap vss rppd w=0.5u l=102.3u b=19
* rb1 237 kohm, rb2 12.2 kohm; rb2 is shorted by msw while ok is low (its 1 kohm or less of on
* resistance is counted in rb1's share: the rising trip moves by under 0.4%).
xrb1 tap nb vss rppd w=0.5u l=46u b=9
xrb2 nb vss vss rppd w=0.5u l=23.7u b=0
* Switch: W 4 L 0.45, gate at VDD (2.6 V and up): Ron about 0.5-1 kohm against rb2's 12.2 kohm.
msw nb okb vss vss sg13_hv_nmos w=4u l=0.45u ng=2

* ---- Comparator, first stage: PMOS pair, input CM 0.5 V, tail = ib (5 uA) ----
* L 2 W 20 (4 fingers): 2.5 uA each at gm/ID about 14 (tables: 64 nA/um at gm/ID 15, tt);
* large area for a small offset (a 1 mV offset moves the trip by 5.4 mV).
mp1 o1b tap ib ib sg13_hv_pmos w=20u l=2u ng=4
mp2 o1 vref_sv ib ib sg13_hv_pmos w=20u l=2u ng=4
* NMOS mirror load: L 2 W 4: 2.5 uA at gm/ID about 11 (0.6 uA/um at gm/ID 10, tt).
mn3 o1b o1b vss vss sg13_hv_nmos w=4u l=2u ng=1
mn4 o1 o1b vss vss sg13_hv_nmos w=4u l=2u ng=1
* o1 rises when tap > vref_sv (VDD above the trip): mp1 starves, mn4 sinks less than mp2 gives.

* ---- Second stage: NMOS common source with a long PMOS pull-up (gate at vss) ----
* mn5 as mn3 (2.5 uA at balance) against a pull-up of 1.5-2 uA (W 0.3 L 16, fully on; from the
* bench: cell current less the divider's): o2 low = VDD good; that current flows only then.
mn5 o2 o1 vss vss sg13_hv_nmos w=4u l=2u ng=1
mp6 o2 vss vdd vdd sg13_hv_pmos w=0.3u l=16u ng=1

* ---- 3.3 V logic: static CMOS, P W 0.6 / N W 0.4, L 0.45 (no static current) ----
* good = not o2
mgp good o2 vdd vdd sg13_hv_pmos w=0.6u l=0.45u ng=1
mgn good o2 vss vss sg13_hv_nmos w=0.4u l=0.45u ng=1
* okb = nand(good, bias_ok, bg_ok): low only when the comparator is biased (bias_ok), the bandgap
* regulates (bg_ok) and VDD is above its trip.
mk1p okb good vdd vdd sg13_hv_pmos w=0.6u l=0.45u ng=1
mk2p okb bias_ok vdd vdd sg13_hv_pmos w=0.6u l=0.45u ng=1
mk3p okb bg_ok vdd vdd sg13_hv_pmos w=0.6u l=0.45u ng=1
mk1n okb good k1 vss sg13_hv_nmos w=1.2u l=0.45u ng=1
mk2n k1 bias_ok k2 vss sg13_hv_nmos w=1.2u l=0.45u ng=1
mk3n k2 bg_ok vss vss sg13_hv_nmos w=1.2u l=0.45u ng=1
* ok = not okb (3.3 V)
mop ok okb vdd vdd sg13_hv_pmos w=0.6u l=0.45u ng=1
mon ok okb vss vss sg13_hv_nmos w=0.4u l=0.45u ng=1
* runb = nand(drv_en, ok); run = not runb. Outputs drive the softstart, error_amp and driver switch
* gates (up to about 200 fF): P W 2 / N W 1.
mr1p runb drv_en vdd vdd sg13_hv_pmos w=1u l=0.45u ng=1
mr2p runb ok vdd vdd sg13_hv_pmos w=1u l=0.45u ng=1
mr1n runb drv_en r1 vss sg13_hv_nmos w=1u l=0.45u ng=1
mr2n r1 ok vss vss sg13_hv_nmos w=1u l=0.45u ng=1
mrunp run runb vdd vdd sg13_hv_pmos w=2u l=0.45u ng=2
mrunn run runb vss vss sg13_hv_nmos w=1u l=0.45u ng=1
* runb is the NAND's own output (W 1: 200 fF in about 5 ns; it changes at power-up and on faults).

* ---- vdd_ok down to vddd (1.2 V) for apc_ctrl: two hv inverters on vddd, as level_down ----
* PMOS L 0.45 W 1: 5.0 uA/um at |VGS| 1.08 V ss_cold; a 3.3 V input turns it fully off.
mdp1 okd ok vddd vddd sg13_hv_pmos w=1u l=0.45u ng=1
mdn1 okd ok vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1
* Output into apc_ctrl's input and wire (about 10 fF): P W 2 / N W 1.
mdp2 vdd_ok okd vddd vddd sg13_hv_pmos w=2u l=0.45u ng=2
mdn2 vdd_ok okd vss vss sg13_hv_nmos w=1u l=0.45u ng=1
.ends supervisor
