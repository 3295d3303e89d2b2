* ----------------------------------------------------------------------------
* divq.spice  CML divide-by-two with quadrature outputs
* ----------------------------------------------------------------------------
* The tank's common mode is vdd, which leaves no headroom for a clock pair under
* the data pairs. So the clock is coupled through cap_cmim onto tail-less clock
* transistors whose gates sit at the ib diode's voltage: at DC each mirrors ib
* about 30 times, and the clock swings it between off and a few times that.

* one latch, tracks d while ckt is high, holds while ckh is high
.subckt divq_latch dp dn op on ckt ckh vdd vss
* loads, 520 ohm for a gain above one at slow
XR1   vdd  op   vss  rppd  w=2u     l=4u     b=0
XR2   vdd  on   vss  rppd  w=2u     l=4u     b=0
* track pair
XM1   on   dp   st   vss  sg13_lv_nmos  w=8u     l=0.13u  ng=4  as=2.12p   ad=1.52p   ps=14.12u  pd=9.52u
XM2   op   dn   st   vss  sg13_lv_nmos  w=8u     l=0.13u  ng=4  as=2.12p   ad=1.52p   ps=14.12u  pd=9.52u
* hold pair, wider to regenerate at slow
XM3   on   op   sh   vss  sg13_lv_nmos  w=12u    l=0.13u  ng=4  as=3.18p   ad=2.28p   ps=20.12u  pd=13.52u
XM4   op   on   sh   vss  sg13_lv_nmos  w=12u    l=0.13u  ng=4  as=3.18p   ad=2.28p   ps=20.12u  pd=13.52u
* clock transistors
XM5   st   ckt  vss  vss  sg13_lv_nmos  w=6u     l=0.13u  ng=4  as=1.59p   ad=1.14p   ps=11.12u  pd=7.52u
XM6   sh   ckh  vss  vss  sg13_lv_nmos  w=6u     l=0.13u  ng=4  as=1.59p   ad=1.14p   ps=11.12u  pd=7.52u
.ends divq_latch

.subckt divq inp inn ip in qp qn en ib vdd vss
* enable
XM1   enb  en   vss  vss  sg13_lv_nmos  w=0.5u   l=0.13u  ng=1  as=0.17p   ad=0.17p   ps=1.68u   pd=1.68u
XM2   enb  en   vdd  vdd  sg13_lv_pmos  w=1u     l=0.13u  ng=1  as=0.34p   ad=0.34p   ps=2.68u   pd=2.68u
XM3   ib   enb  vss  vss  sg13_lv_nmos  w=1u     l=0.13u  ng=1  as=0.34p   ad=0.34p   ps=2.68u   pd=2.68u
* bias diode
XM4   ib   ib   vss  vss  sg13_lv_nmos  w=0.2u   l=0.13u  ng=1  as=0.068p  ad=0.068p  ps=1.08u   pd=1.08u
* clock coupling, 96 fF, bottom plate on the tank side
XC1   ckp  inp  cap_cmim  w=8u     l=8u
XC2   ckn  inn  cap_cmim  w=8u     l=8u
XR1   ib   ckp  vss  rppd  w=0.5u   l=19u    b=0
XR2   ib   ckn  vss  rppd  w=0.5u   l=19u    b=0
* latch ring, Q lags I by a quarter
XL1   qn   qp   ip   in   ckp  ckn  vdd  vss  divq_latch
XL2   ip   in   qp   qn   ckn  ckp  vdd  vss  divq_latch
* wire loads
Cw_inp  inp  vss  {cw_divq_inp}
Cw_inn  inn  vss  {cw_divq_inn}
Cw_ckp  ckp  vss  {cw_divq_ckp}
Cw_ckn  ckn  vss  {cw_divq_ckn}
Cw_ip   ip   vss  {cw_divq_ip}
Cw_in   in   vss  {cw_divq_in}
Cw_qp   qp   vss  {cw_divq_qp}
Cw_qn   qn   vss  {cw_divq_qn}
Cw_ib   ib   vss  {cw_divq_ib}
.ends divq
