* Monitor photodiode bench model (shared/specification.md, "The product"). A bench model, not part of the IP.
*   2 pF, dark current 1 nA at 27 C doubling every 10 C; photocurrent from the VCSEL's light node
*   (1 V per mA). Reverse biased: cathode k on the board rail, anode a into the sense resistor (pd_a).
* Ports: k (cathode), a (anode), light.
.subckt photodiode k a light
.param cpd=2p
Cpd k a {cpd}
Bph k a I = 1e-3 * v(light)
Bdark k a I = 1n * pwr(2, (temper - 27) / 10)
.ends photodiode
