* bias: beta-multiplier bias generator of Pennant-APC with start-up, four cascoded 5 uA outputs and bias_ok.
*
* MN1 (diode) and MN2 (4 x MN1, RS in its source) under the PMOS mirror MP1/MP2 settle where the two branch
* currents are equal: I = dVGS/RS, 5.1 uA at tt (3.8 uA slow_cold, 6.7 uA fast_hot; mobility and RS set it).
* Each output is a copy of MP2 with a PMOS cascode, SOURCING 5 uA into the receiving block's NMOS diode
* (about 0.75-0.85 V at its pin). Core: 2 x 5 uA + 0.6 uA cascode bias + 0.5 uA start-up pull-up = 11.4 uA at
* tt (15.0 uA fast_hot), outputs not counted. bias_ok (3.3 V logic) is low while the core is off and goes
* high once it carries about 40% of its current.
.subckt bias vdd vss ib_bg ib_ea ib_sv ib_dr bias_ok

* ---- core ----
* MN1: diode at 5 uA, gm/ID about 12 (L=2 table: 0.41 uA/um), VGS 0.71 V tt, 0.78 V ss -40 C
XMN1 nb nb vss vss sg13_hv_nmos w=12u l=2u
* MN2: 4 x MN1 (K = 4, four fingers), quarter current density: dVGS = 76 mV across RS at tt
XMN2 pg nb ns vss sg13_hv_nmos w=48u l=2u ng=4
* RS: rppd 15 kohm (w=1, 58 um): 76 mV / 15 k = 5.1 uA
XRS ns vss vss rppd w=1u l=58u
* MP1/MP2: 5 uA each, gm/ID about 8 (L=2 table: 0.36 uA/um), VSG 0.87 V tt, 0.94 V ss -40 C
XMP1 nb pg vdd vdd sg13_hv_pmos w=14u l=2u
XMP2 pg pg vdd vdd sg13_hv_pmos w=14u l=2u

* ---- cascode bias ----
* 1/8 of MN1 (0.63 uA) into a weak PMOS diode (w/l = 0.1): vcp = vdd - 1.37 V at tt, so each output
* mirror device keeps VSD = 0.39 V (tt), 0.30 V (slow_cold), 0.48 V (fast_hot) against a Vdsat near 0.2 V
XMNCB vcp nb vss vss sg13_hv_nmos w=1.5u l=2u
XMPCB vcp vcp vdd vdd sg13_hv_pmos w=1u l=10u

* ---- outputs: copies of MP2 (1:1, same VSG), cascodes w=10 l=1 at gm/ID about 10 ----
* headroom: an output reaches 3.0 V - 0.30 - 0.2 = 2.5 V before its cascode leaves saturation
XMO1 o1 pg vdd vdd sg13_hv_pmos w=14u l=2u
XMC1 ib_bg vcp o1 vdd sg13_hv_pmos w=10u l=1u
XMO2 o2 pg vdd vdd sg13_hv_pmos w=14u l=2u
XMC2 ib_ea vcp o2 vdd sg13_hv_pmos w=10u l=1u
XMO3 o3 pg vdd vdd sg13_hv_pmos w=14u l=2u
XMC3 ib_sv vcp o3 vdd sg13_hv_pmos w=10u l=1u
XMO4 o4 pg vdd vdd sg13_hv_pmos w=14u l=2u
XMC4 ib_dr vcp o4 vdd sg13_hv_pmos w=10u l=1u

* ---- start-up: injects only until the core conducts ----
* always-on weak pull-up on su: 0.3-0.55 uA over the corners (w/l = 1/200)
XMPSU su vss vdd vdd sg13_hv_pmos w=0.5u l=100u
* quarter copy of MN1 (1.25 uA at full current): pulls su low once the core carries about 40% of 5 uA
XMNSD su nb vss vss sg13_hv_nmos w=3u l=2u
* injector: while su is high it passes current from pg (MP2) into nb (MN1); VGS = su - nb < 0 once running
XMNST pg su nb vss sg13_hv_nmos w=1u l=1u
* 1 pF from vdd: su follows a fast VDD ramp, so the injector and bias_ok are defined from the first
* microsecond (without it su lagged on a 10 us ramp and bias_ok read high at VDD = 0.8 V)
XCSU vdd su cap_cmim w=26u l=26u
* bias_ok = NOT su
XMPI bias_ok su vdd vdd sg13_hv_pmos w=1u l=1u
XMNI bias_ok su vss vss sg13_hv_nmos w=1u l=1u
.ends bias
