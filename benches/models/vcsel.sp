* VCSEL bench model (shared/specification.md, "The product"; equivalent circuit from "Design of 2.5 Gbps
* CMOS LD Driver", section 2.1). A bench model, not part of the IP.
*   threshold   ITH = 1 mA + 10 uA/C * (T - 27 C)
*   slope       monitor photocurrent 0.04 A per ampere of laser current above threshold
*   knee        1.6 V at 27 C, rising 2 mV/C as it cools (ideal diode for the band-gap drop)
*   series R    35 ohm (mirror resistance), bond inductance 0.25 nH, pad 0.8 pF
*   junction    Rj*Cj = 1.75 ns, taken as a fixed first-order lag of the light behind the diode current
*               (the ideal diode itself carries no capacitance, so the constant is counted once)
* Ports: a (anode, board rail), k (cathode, to the sink ld_k), light (a voltage: 1 V per mA of monitor
* photocurrent, read by the photodiode model; the bench measures monitor current here, dark current excluded).
.subckt vcsel a k light
.param rs=35 lbond=0.25n cpad=0.8p tauj=1.75n
Lb a pad {lbond}
Cpad pad k {cpad}
Rs pad j {rs}
* junction: a sharp exponential knee at vknee(T) (10 mV per e-fold), 1 mA through it at the knee
Bj j jx I = 1m * exp(min((v(j,k) - (1.6 - 2m*(temper - 27))) / 10m, 40))
* light lags the junction current by tauj (Rj*Cj): v(ij) is the junction current in mA through a 1k*C RC
Bsense 0 ij I = i(Vjs)
Vjs jx k 0
Rlag ij 0 1k
Clag ij 0 {tauj / 1k}
* monitor photocurrent in mA as a voltage: 0.04 A/A above threshold
Bmon light 0 V = 0.04 * max(v(ij) - (1 + 0.010 * (temper - 27)), 0)
.ends vcsel
