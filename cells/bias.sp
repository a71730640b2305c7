* bias: beta-multiplier bias generator with start-up, four cascoded 5 uA current outputs and bias_ok.
.subckt bias vdd vss ib_bg ib_ea ib_sv ib_dr bias_ok
* core
XMN1 nb nb vss vss sg13_hv_nmos w=12u l=2u
XMN2 pg nb ns vss sg13_hv_nmos w=48u l=2u ng=4
XRS ns vss vss rppd w=1u l=58u
XMP1 nb pg vdd vdd sg13_hv_pmos w=14u l=2u
XMP2 pg pg vdd vdd sg13_hv_pmos w=14u l=2u
* cascode bias
XMNCB vcp nb vss vss sg13_hv_nmos w=1.5u l=2u
XMPCB vcp vcp vdd vdd sg13_hv_pmos w=1u l=10u
* outputs
XMO1 o1 pg vdd vdd sg13_hv_pmos w=14u l=2u
XMC1 ib_bg vcp o1 vdd sg13_hv_pmos w=10u l=1u
XMO2 o2 pg vdd vdd sg13_hv_pmos w=14u l=2u
XMC2 ib_ea vcp o2 vdd sg13_hv_pmos w=10u l=1u
XMO3 o3 pg vdd vdd sg13_hv_pmos w=14u l=2u
XMC3 ib_sv vcp o3 vdd sg13_hv_pmos w=10u l=1u
XMO4 o4 pg vdd vdd sg13_hv_pmos w=14u l=2u
XMC4 ib_dr vcp o4 vdd sg13_hv_pmos w=10u l=1u
* start-up
XMPSU su vss vdd vdd sg13_hv_pmos w=0.5u l=100u
XMNSD su nb vss vss sg13_hv_nmos w=3u l=2u
XMNST pg su nb vss sg13_hv_nmos w=1u l=1u
XMPI bias_ok su vdd vdd sg13_hv_pmos w=1u l=1u
XMNI bias_ok su vss vss sg13_hv_nmos w=1u l=1u
XCSU vdd su cap_cmim w=26u l=26u
.ends bias
