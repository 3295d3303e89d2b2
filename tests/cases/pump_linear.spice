* ----------------------------------------------------------------------------
* pump_linear.spice  pump stand-in with known offset, Gm and limits
* ----------------------------------------------------------------------------
* While pgate and en: out = offset + slope (out - 0.6 V) + Gm vd, limited by
* tanh to 8 uA above and 6 uA below; up adds 10 uA and dn takes 7 uA.
.param gm_known=20u offset_known=0.05u slope_known=0.2u

.subckt pump vsp vsn pgate up dn en ib out vdd vss
Bgate gate vss V = 0.25*(1 + tanh(40*(v(pgate) - v(vdd)/2)))*(1 + tanh(40*(v(en) - v(vdd)/2)))
Bup   upon vss V = 0.5*(1 + tanh(40*(v(up) - v(vdd)/2)))
Bdn   dnon vss V = 0.5*(1 + tanh(40*(v(dn) - v(vdd)/2)))
Bout  vss out I = v(gate)*(offset_known + slope_known*(v(out) - 0.6)
+     + (v(vsp) > v(vsn) ? 8u*tanh(gm_known*(v(vsp) - v(vsn))/8u) : 6u*tanh(gm_known*(v(vsp) - v(vsn))/6u))
+     + 10u*v(upon) - 7u*v(dnon))
Rib   ib  vss 25k
.ends pump
