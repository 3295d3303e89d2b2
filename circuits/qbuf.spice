* ----------------------------------------------------------------------------
* qbuf.spice  two matched CML buffers for I and Q
* ----------------------------------------------------------------------------

* one buffer
.subckt qbuf_cell ip in op on tail vdd vss
* loads, 1 kohm for 0.4 V a side at 0.4 mA
XR1   vdd  op   vss  rppd  w=1u     l=4u     b=0
XR2   vdd  on   vss  rppd  w=1u     l=4u     b=0
* input pair, switched fully by divq's swing
XM1   on   ip   s    vss  sg13_lv_nmos  w=6u     l=0.13u  ng=2  as=2.04p   ad=1.14p   ps=13.36u  pd=6.76u
XM2   op   in   s    vss  sg13_lv_nmos  w=6u     l=0.13u  ng=2  as=2.04p   ad=1.14p   ps=13.36u  pd=6.76u
* tail, 20 times ib, long for a steady current
XM3   s    tail vss  vss  sg13_lv_nmos  w=8u     l=0.26u  ng=2  as=2.72p   ad=1.52p   ps=17.36u  pd=8.76u
.ends qbuf_cell

.subckt qbuf ip in qp qn oip oin oqp oqn en ib vdd vss
* enable
XM1   enb  en   vss  vss  sg13_lv_nmos  w=0.5u   l=0.13u  ng=1  as=0.17p   ad=0.17p   ps=1.68u   pd=1.68u
XM2   enb  en   vdd  vdd  sg13_lv_pmos  w=1u     l=0.13u  ng=1  as=0.34p   ad=0.34p   ps=2.68u   pd=2.68u
XM3   ib   enb  vss  vss  sg13_lv_nmos  w=1u     l=0.13u  ng=1  as=0.34p   ad=0.34p   ps=2.68u   pd=2.68u
* bias diode
XM4   ib   ib   vss  vss  sg13_lv_nmos  w=0.4u   l=0.26u  ng=1  as=0.136p  ad=0.136p  ps=1.48u   pd=1.48u
* I and Q buffers, one tail bias for both
XB1   ip   in   oip  oin  ib   vdd  vss  qbuf_cell
XB2   qp   qn   oqp  oqn  ib   vdd  vss  qbuf_cell
* wire loads
Cw_oip  oip  vss  {cw_qbuf_oip}
Cw_oin  oin  vss  {cw_qbuf_oin}
Cw_oqp  oqp  vss  {cw_qbuf_oqp}
Cw_oqn  oqn  vss  {cw_qbuf_oqn}
Cw_ib   ib   vss  {cw_qbuf_ib}
.ends qbuf
