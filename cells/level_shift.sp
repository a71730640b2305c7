* level_shift: 1.2 V -> 3.3 V cross-coupled level shifter, 21 instances in the macro (repeat, no m=).
* in: vddd logic level. out = in, outb = not in, both at vdd levels, buffered. No static current.
* Internal: a (pulled down while in = 1) and ab (pulled down while in = 0); out = not a, outb = not ab.
* Power-up with out low: a high, ab low. When vdd rises with vddd at 0 neither pull-down conducts, so
* the latch is steered by cmim capacitors (a to vdd, ab to vss) and by a wider pull-up on a.
* Sized at slow_cold (ss, 1.08 V, -40 C): the pull-downs have about 0.36 V of overdrive (VTH 0.72 V),
* R12 in the design review.
.subckt level_shift vdd vddd vss in out outb
* Input inverter on vddd makes inb. PMOS L 0.45: 5.0 uA/um at |VGS| 1.08 V ss_cold, W 1 -> 5 uA into
* MN2's gate (about 3 fF): under 1 ns; gm/ID 5.5 there. NMOS W 0.5: 11 uA at ss_cold.
mip inb in vddd vddd sg13_hv_pmos w=1u l=0.45u ng=1
min inb in vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1
* Pull-downs: L 0.45, W 2 (2 fingers): 22 uA/um at VGS 1.08 V ss_cold -> 44 uA (gm/ID 5.5), against
* a pull-up of 10.9 uA (mp1) or 7.6 uA (mp2): 4x and 5.8x margin at slow_cold; 150 uA at fast_hot.
mn1 a in vss vss sg13_hv_nmos w=2u l=0.45u ng=2
mn2 ab inb vss vss sg13_hv_nmos w=2u l=0.45u ng=2
* Weak cross-coupled pull-ups: L 2 keeps them well under the pull-downs at every corner
* (|VGS| 3.0 V ss_cold: 21.7 uA/um at L 2 -> 0.5 um: 10.9 uA, 0.35 um: 7.6 uA; fully on).
* mp1 is 0.5 um wide, mp2 0.35 um: the asymmetry sends a up first when vdd rises with vddd absent.
mp1 a ab vdd vdd sg13_hv_pmos w=0.5u l=2u ng=1
mp2 ab a vdd vdd sg13_hv_pmos w=0.35u l=2u ng=1
* Weak cross-coupled pull-downs complete a static latch: with vddd absent (both input pull-downs off)
* no node floats on leakage. They never fight the input pull-downs (each is off while its node is
* being pulled down, and turns off as the other node falls). L 2, W 0.35 (36 uA fully on at
* ss_cold): the smallest sensible size; holds a node against leakage by many decades.
mnx1 ab a vss vss sg13_hv_nmos w=0.35u l=2u ng=1
mnx2 a ab vss vss sg13_hv_nmos w=0.35u l=2u ng=1
* Power-up steering: 14 fF each (3 x 3 um cmim at about 1.5 fF/um2), several times the nodes' own
* 2-4 fF, so a fast vdd ramp couples a up and holds ab down.
cup a vdd cap_cmim w=3u l=3u
cdn ab vss cap_cmim w=3u l=3u
* Output inverters on vdd: isolate the latch from the load (switch gates, up to about 100 fF).
* PMOS L 0.45 W 2: 170 uA at |VGS| 3.0 V ss_cold; NMOS W 1: 300 uA: 100 fF in about 2 ns.
mop out a vdd vdd sg13_hv_pmos w=2u l=0.45u ng=2
mon out a vss vss sg13_hv_nmos w=1u l=0.45u ng=1
mobp outb ab vdd vdd sg13_hv_pmos w=2u l=0.45u ng=2
mobn outb ab vss vss sg13_hv_nmos w=1u l=0.45u ng=1
.ends level_shift
