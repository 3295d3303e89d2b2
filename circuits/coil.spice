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

* ----------------------------------------------------------------------------
* coiltx  transformer-coupled tank coil for the class-C core (attempt 3)
* ----------------------------------------------------------------------------
* A stacked pair of windings. The primary (lp, ln, tap ct from tankreg) is
* the tank coil; the secondary (gp, gn, tap gc from the core's gate bias)
* drives the pair's gates, so their DC is set apart from the drains and
* their swing is stepped up from the tank's (the class-C oscillator thesis,
* chapter 2, section 2.1.1: the two-port transformer resonator). Each
* winding is a pi model of Q = 10 at 6.4 GHz; each half of the secondary is
* coupled to the primary half of the other side (k), so that gp swings with
* ln and gn with lp: the cross-coupling of the pair.
* lp and ls are differential; k about 0.8 is a stacked pair's coupling
* (thesis, chapter 3, section 3: close to 0.9 stacked); cps is the overlap
* capacitance of the stacked turns, end to end.
.subckt coiltx lp ln ct gp gn gc lpri=2.5n lsec=5.5n k=0.8 cw=15f cs=8f cps=10f
Lp      lp  mp  {lpri/2}
Rp      mp  ct  {6.2832*6.4e9*lpri/2/10}
Ln      ln  mn  {lpri/2}
Rn      mn  ct  {6.2832*6.4e9*lpri/2/10}
Lsp     gp  sp  {lsec/2}
Rsp     sp  gc  {6.2832*6.4e9*lsec/2/10}
Lsn     gn  sn  {lsec/2}
Rsn     sn  gc  {6.2832*6.4e9*lsec/2/10}
Kp      Ln  Lsp {k}
Kn      Lp  Lsn {k}
Cpp     lp  ct  {cw}
Cpn     ln  ct  {cw}
Csp     gp  gc  {cs}
Csn     gn  gc  {cs}
Cxp     ln  gp  {cps}
Cxn     lp  gn  {cps}
.ends coiltx
