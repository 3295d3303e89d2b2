* ----------------------------------------------------------------------------
* iqsamp.spice  sign samplers of the I and Q divider outputs
* ----------------------------------------------------------------------------
* sgn_i and sgn_q take the signs of ip-in and qp-qn at each rising clk.
* Needs cmp.spice. Both channels load qbuf alike.

.subckt iqsamp ip in qp qn clk sgn_i sgn_q vdd vss

* samplers
Xi     ip    in    clk   sgn_i  vdd  vss  cmp
Xq     qp    qn    clk   sgn_q  vdd  vss  cmp

* wire loads, equal on I and Q
Cw_ip  ip    vss   {cw_iqsamp_in}
Cw_in  in    vss   {cw_iqsamp_in}
Cw_qp  qp    vss   {cw_iqsamp_in}
Cw_qn  qn    vss   {cw_iqsamp_in}

.ends iqsamp
