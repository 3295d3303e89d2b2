* ----------------------------------------------------------------------------
* pump.spice  behavioural gated transconductor into the loop filter
* ----------------------------------------------------------------------------
* Stands in for the transconductance pump. Gain modelled: while pgate is high
* out sources imax*tanh(gm*(v(vsp) - v(vsn))/imax), gm = 13 uS, soft limit
* imax = 10 uA, plus ihelp*(up - dn); no current with pgate or en low.
.subckt pump vsp vsn pgate up dn en ib out vdd vss
+ gm=13u imax=10u ihelp=5u power=0.3m

* gate, 0 below 0.1 vdd and 1 above 0.9 vdd, smooth between; helper
Bgate   gate  vss   V = (3*v(gatex,vss)^2 - 2*v(gatex,vss)^3) * (v(en,vss) > v(vdd,vss)/2)
Bgatex  gatex vss   V = max(0, min(1, 1.25*v(pgate,vss)/v(vdd,vss) - 0.125))
Bhelp   help  vss   V = (v(up,vss) > v(vdd,vss)/2) - (v(dn,vss) > v(vdd,vss)/2)

* output current
Bout    vdd   out   I = v(gate,vss) * ( {imax}*tanh({gm/imax}*v(vsp,vsn)) + {ihelp}*v(help,vss) )

* planned supply current and bias diode
Bsupply vdd   vss   I = {power/1.2} * (v(en,vss) > v(vdd,vss)/2)
Rib     ib    vss   25k                     $ 0.5 V at 20 uA, like the diode
.ends pump
