* ----------------------------------------------------------------------------
* coil.spice  pi model of the tank inductor, Q of 10
* ----------------------------------------------------------------------------
* 2 nH differential, centre tap at vdd. The kit has no inductor model, so
* this stays an ideal-element model outside every drawn block. Each half is
* its series L and R, with the winding's capacitance to the tap (an AC ground)
* at each end. R sets Q = wL/R = 10 at 6.4 GHz.

.subckt coil lp ln ct
Lp      lp  mp  1n
Rp      mp  ct  4.021
Ln      ln  mn  1n
Rn      mn  ct  4.021
Cpp     lp  ct  15f
Cpn     ln  ct  15f
.ends coil
