* ----------------------------------------------------------------------------
* vco.spice  behavioural oscillator with linear tuning gain
* ----------------------------------------------------------------------------
* Stands in for the class-C LC oscillator with its tank (no coil needed).
* Gain modelled: f = f0 + fstep*(code - code0) + kvco*(v(vctrl) - 0.6),
* code being the binary band[5:0] word; tail[4:0] are ignored.
* The nominal phase 2*pi*f0*time is written exactly and only the excess
* phase theta is integrated, so the frequency holds over long runs.
* The tank starts at full swing just after time 0: at the operating point
* both sides sit at vdd, so no coupling capacitor downstream starts charged
* to the initial phase.
.subckt vco outp outn vctrl band0 band1 band2 band3 band4 band5
+ tail0 tail1 tail2 tail3 tail4 en ib vdd vss
+ f0=6.4g kvco=70meg amplitude=0.3 phase0=0 fstep=20meg code0=32 power=3m
.param  ctheta = 1p

* band code and enable
Bcode   code  vss   V = (v(band0,vss) > v(vdd,vss)/2)    + 2*(v(band1,vss) > v(vdd,vss)/2)
+                     + 4*(v(band2,vss) > v(vdd,vss)/2)  + 8*(v(band3,vss) > v(vdd,vss)/2)
+                     + 16*(v(band4,vss) > v(vdd,vss)/2) + 32*(v(band5,vss) > v(vdd,vss)/2)
Bon     on    vss   V = v(en,vss) > v(vdd,vss)/2
Brun    run   vss   V = v(on,vss) * (time > 0 ? 1 : 0)

* excess phase, 1 V a radian
Bfreq   vss   theta I = 2*pi*{ctheta} * v(run,vss)
+                       * ( kvco*(v(vctrl,vss) - 0.6) + fstep*(v(code,vss) - code0) )
Ctheta  theta vss   {ctheta}
Rtheta  theta vss   1e15                    $ dc path only, leak time 1000 s

* tank voltage behind its source resistance
Bp      tankp vss   V = v(vdd,vss) + amplitude*v(run,vss)*sin(2*pi*f0*time + phase0 + v(theta,vss))
Bn      tankn vss   V = v(vdd,vss) - amplitude*v(run,vss)*sin(2*pi*f0*time + phase0 + v(theta,vss))
Rp      tankp outp  100                     $ about the tank's impedance
Rn      tankn outn  100

* planned supply current and bias diode
Bsupply vdd   vss   I = {power/1.2} * v(on,vss)
Rib     ib    vss   25k                     $ 0.5 V at 20 uA, like the diode
.ends vco
