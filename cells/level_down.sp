* level_down: 3.3 V -> 1.2 V shifter (vdd_ok and ilim to apc_ctrl): two hv-device inverters on vddd.
* The thick-oxide gates take the 3.3 V input; out = in at vddd levels. No static current once the
* input sits at a rail (0 or vdd: the PMOS of the first stage is then off by 2 V or more).
.subckt level_down vddd vss in out
* First stage: PMOS L 0.45 W 1: 5.0 uA/um at |VGS| 1.08 V ss_cold -> 5 uA (gm/ID 5.5) into the second
* stage's gates (about 5 fF): about 1 ns. NMOS W 0.5, gate at up to 3.6 V: strongly on.
mp1 n1 in vddd vddd sg13_hv_pmos w=1u l=0.45u ng=1
mn1 n1 in vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1
* Output stage into a logic input and wire (about 10 fF): PMOS W 2 -> 10 uA at ss_cold, NMOS W 1
* -> 22 uA: 1-2 ns.
mp2 out n1 vddd vddd sg13_hv_pmos w=2u l=0.45u ng=2
mn2 out n1 vss vss sg13_hv_nmos w=1u l=0.45u ng=1
.ends level_down
