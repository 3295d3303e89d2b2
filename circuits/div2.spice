* ----------------------------------------------------------------------------
* div2.spice  CML divide-by-two with a CMOS output
* ----------------------------------------------------------------------------
* The clock is coupled onto tail-less clock transistors as in divq: qbuf's
* output common mode sits too high for a stacked clock pair.

* one latch, tracks d while ckt is high, holds while ckh is high
.subckt div2_latch dp dn op on ckt ckh vdd vss
* loads, 2 kohm, half divq's speed at a quarter of its current
XR1   vdd  op   vss  rppd  w=1u     l=8u     b=0
XR2   vdd  on   vss  rppd  w=1u     l=8u     b=0
* track pair
XM1   on   dp   st   vss  sg13_lv_nmos  w=4u     l=0.13u  ng=2  as=1.36p   ad=0.76p   ps=9.36u   pd=4.76u
XM2   op   dn   st   vss  sg13_lv_nmos  w=4u     l=0.13u  ng=2  as=1.36p   ad=0.76p   ps=9.36u   pd=4.76u
* hold pair, wider as in divq
XM3   on   op   sh   vss  sg13_lv_nmos  w=6u     l=0.13u  ng=2  as=2.04p   ad=1.14p   ps=13.36u  pd=6.76u
XM4   op   on   sh   vss  sg13_lv_nmos  w=6u     l=0.13u  ng=2  as=2.04p   ad=1.14p   ps=13.36u  pd=6.76u
* clock transistors, 15 times ib at DC
XM5   st   ckt  vss  vss  sg13_lv_nmos  w=3u     l=0.13u  ng=2  as=1.02p   ad=0.57p   ps=7.36u   pd=3.76u
XM6   sh   ckh  vss  vss  sg13_lv_nmos  w=3u     l=0.13u  ng=2  as=1.02p   ad=0.57p   ps=7.36u   pd=3.76u
.ends div2_latch

.subckt div2 ip in o en ib vdd vss
* enable
XM1   enb  en   vss  vss  sg13_lv_nmos  w=0.5u   l=0.13u  ng=1  as=0.17p   ad=0.17p   ps=1.68u   pd=1.68u
XM2   enb  en   vdd  vdd  sg13_lv_pmos  w=1u     l=0.13u  ng=1  as=0.34p   ad=0.34p   ps=2.68u   pd=2.68u
XM3   ib   enb  vss  vss  sg13_lv_nmos  w=1u     l=0.13u  ng=1  as=0.34p   ad=0.34p   ps=2.68u   pd=2.68u
* bias diode
XM4   ib   ib   vss  vss  sg13_lv_nmos  w=0.2u   l=0.13u  ng=1  as=0.068p  ad=0.068p  ps=1.08u   pd=1.08u
* clock coupling, 54 fF, bottom plate on the qbuf side
XC1   ckp  ip   cap_cmim  w=6u     l=6u
XC2   ckn  in   cap_cmim  w=6u     l=6u
XR1   ib   ckp  vss  rppd  w=0.5u   l=19u    b=0
XR2   ib   ckn  vss  rppd  w=0.5u   l=19u    b=0
* latch ring, the converter hangs on the first latch
XL1   bn   bp   ap   an   ckp  ckn  vdd  vss  div2_latch
XL2   ap   an   bp   bn   ckn  ckp  vdd  vss  div2_latch
* CML to CMOS, pair into a PMOS mirror, tail 5 times ib
XM5   m    m    vdd  vdd  sg13_lv_pmos  w=2u     l=0.13u  ng=1  as=0.68p   ad=0.68p   ps=4.68u   pd=4.68u
XM6   x    m    vdd  vdd  sg13_lv_pmos  w=2u     l=0.13u  ng=1  as=0.68p   ad=0.68p   ps=4.68u   pd=4.68u
XM7   m    an   c    vss  sg13_lv_nmos  w=2u     l=0.13u  ng=1  as=0.68p   ad=0.68p   ps=4.68u   pd=4.68u
XM8   x    ap   c    vss  sg13_lv_nmos  w=2u     l=0.13u  ng=1  as=0.68p   ad=0.68p   ps=4.68u   pd=4.68u
XM9   c    ib   vss  vss  sg13_lv_nmos  w=1u     l=0.13u  ng=1  as=0.34p   ad=0.34p   ps=2.68u   pd=2.68u
* holds x high when disabled
XM10  x    en   vdd  vdd  sg13_lv_pmos  w=0.5u   l=0.13u  ng=1  as=0.17p   ad=0.17p   ps=1.68u   pd=1.68u
* output inverters, drive tspc16's input gate
XM11  y    x    vss  vss  sg13_lv_nmos  w=1u     l=0.13u  ng=1  as=0.34p   ad=0.34p   ps=2.68u   pd=2.68u
XM12  y    x    vdd  vdd  sg13_lv_pmos  w=2u     l=0.13u  ng=1  as=0.68p   ad=0.68p   ps=4.68u   pd=4.68u
XM13  o    y    vss  vss  sg13_lv_nmos  w=1u     l=0.13u  ng=1  as=0.34p   ad=0.34p   ps=2.68u   pd=2.68u
XM14  o    y    vdd  vdd  sg13_lv_pmos  w=2u     l=0.13u  ng=1  as=0.68p   ad=0.68p   ps=4.68u   pd=4.68u
* wire loads
Cw_ckp  ckp  vss  {cw_div2_ckp}
Cw_ckn  ckn  vss  {cw_div2_ckn}
Cw_o    o    vss  {cw_div2_o}
Cw_ib   ib   vss  {cw_div2_ib}
.ends div2
