* ----------------------------------------------------------------------------
* settle_vco.spice  fitted oscillator for the settling run
* ----------------------------------------------------------------------------
* f = f_mid + k1 (vctrl - vmid) + k2 (vctrl - vmid)^2 at the run's band and
* tail codes, with the coefficients, amplitude and common mode fitted to the
* transistor oscillator's runs at the corner. Only the excess phase theta
* over f_target is integrated (1 V a radian); it is a port, so that the
* divider stand-ins count the same phase.
*
* The tank is a voltage source behind rtank a side, the tank's parallel
* resistance at resonance, so the sampler's switching sees a resistive
* source like a tank at its carrier rather than an ideal one. cvar is the
* varactor's load on vctrl, which the filter's C2 measurement includes.

.subckt settle_vco outp outn theta vctrl vdd vss
+ f_target=6.4g f_mid=6.4g vmid=0.6 k1=70meg k2=0 amplitude=0.2 common=1.2
+ rtank=400 cvar=50f phase0=0

* excess phase
Bfreq   vss   theta I = 1p*2*pi*(f_mid - f_target + k1*(v(vctrl,vss) - vmid)
+                                + k2*(v(vctrl,vss) - vmid)*(v(vctrl,vss) - vmid))
Ctheta  theta vss   1p
Rtheta  theta vss   1e15                   ; dc path only

* tank behind its resistance
Bp      tankp vss   V = common + amplitude*sin(2*pi*f_target*time + phase0 + v(theta,vss))
Bn      tankn vss   V = common - amplitude*sin(2*pi*f_target*time + phase0 + v(theta,vss))
Rp      tankp outp  {rtank}
Rn      tankn outn  {rtank}

* varactor load
Cvar    vctrl vss   {cvar}
.ends settle_vco
