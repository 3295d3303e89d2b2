* ----------------------------------------------------------------------------
* pump_dead.spice  pump stand-in whose output never moves
* ----------------------------------------------------------------------------
.subckt pump vsp vsn pgate up dn en ib out vdd vss
Rout  out vss 1g
Rib   ib  vss 25k
.ends pump
