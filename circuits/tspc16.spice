* ----------------------------------------------------------------------------
* tspc16.spice  four TSPC divide-by-two stages, 1.6 GHz to 100 MHz
* ----------------------------------------------------------------------------
* Each stage is a TSPC flip-flop whose inverted output is its own input, so it
* divides by two from any state. With en low the input clock is held low and
* every stage output is pulled low, which leaves no node floating.

* one divide-by-two stage
.subckt tspc16_stage ck q enb vdd vss
* clock-low p-latch
XM1   a    q    vdd  vdd  sg13_lv_pmos  w=1u     l=0.13u  ng=1  as=0.34p   ad=0.34p   ps=2.68u   pd=2.68u
XM2   x    ck   a    vdd  sg13_lv_pmos  w=1u     l=0.13u  ng=1  as=0.34p   ad=0.34p   ps=2.68u   pd=2.68u
XM3   x    q    vss  vss  sg13_lv_nmos  w=0.5u   l=0.13u  ng=1  as=0.17p   ad=0.17p   ps=1.68u   pd=1.68u
* precharged stage
XM4   y    ck   vdd  vdd  sg13_lv_pmos  w=1u     l=0.13u  ng=1  as=0.34p   ad=0.34p   ps=2.68u   pd=2.68u
XM5   y    x    b    vss  sg13_lv_nmos  w=1u     l=0.13u  ng=1  as=0.34p   ad=0.34p   ps=2.68u   pd=2.68u
XM6   b    ck   vss  vss  sg13_lv_nmos  w=1u     l=0.13u  ng=1  as=0.34p   ad=0.34p   ps=2.68u   pd=2.68u
* clock-high n-latch
XM7   q    y    vdd  vdd  sg13_lv_pmos  w=1u     l=0.13u  ng=1  as=0.34p   ad=0.34p   ps=2.68u   pd=2.68u
XM8   q    ck   c    vss  sg13_lv_nmos  w=1u     l=0.13u  ng=1  as=0.34p   ad=0.34p   ps=2.68u   pd=2.68u
XM9   c    y    vss  vss  sg13_lv_nmos  w=1u     l=0.13u  ng=1  as=0.34p   ad=0.34p   ps=2.68u   pd=2.68u
* park low
XM10  q    enb  vss  vss  sg13_lv_nmos  w=0.3u   l=0.13u  ng=1  as=0.102p  ad=0.102p  ps=1.28u   pd=1.28u
.ends tspc16_stage

.subckt tspc16 i o en vdd vss
* enable
XM1   enb  en   vss  vss  sg13_lv_nmos  w=0.3u   l=0.13u  ng=1  as=0.102p  ad=0.102p  ps=1.28u   pd=1.28u
XM2   enb  en   vdd  vdd  sg13_lv_pmos  w=0.6u   l=0.13u  ng=1  as=0.204p  ad=0.204p  ps=1.88u   pd=1.88u
* input gate and buffer
XM3   ckb  i    d    vss  sg13_lv_nmos  w=1u     l=0.13u  ng=1  as=0.34p   ad=0.34p   ps=2.68u   pd=2.68u
XM4   d    en   vss  vss  sg13_lv_nmos  w=1u     l=0.13u  ng=1  as=0.34p   ad=0.34p   ps=2.68u   pd=2.68u
XM5   ckb  i    vdd  vdd  sg13_lv_pmos  w=1u     l=0.13u  ng=1  as=0.34p   ad=0.34p   ps=2.68u   pd=2.68u
XM6   ckb  en   vdd  vdd  sg13_lv_pmos  w=1u     l=0.13u  ng=1  as=0.34p   ad=0.34p   ps=2.68u   pd=2.68u
XM7   ck1  ckb  vss  vss  sg13_lv_nmos  w=1u     l=0.13u  ng=1  as=0.34p   ad=0.34p   ps=2.68u   pd=2.68u
XM8   ck1  ckb  vdd  vdd  sg13_lv_pmos  w=2u     l=0.13u  ng=1  as=0.68p   ad=0.68p   ps=4.68u   pd=4.68u
* four stages
XS1   ck1  q1   enb  vdd  vss  tspc16_stage
XS2   q1   q2   enb  vdd  vss  tspc16_stage
XS3   q2   q3   enb  vdd  vss  tspc16_stage
XS4   q3   q4   enb  vdd  vss  tspc16_stage
* output inverter
XM9   o    q4   vss  vss  sg13_lv_nmos  w=0.5u   l=0.13u  ng=1  as=0.17p   ad=0.17p   ps=1.68u   pd=1.68u
XM10  o    q4   vdd  vdd  sg13_lv_pmos  w=1u     l=0.13u  ng=1  as=0.34p   ad=0.34p   ps=2.68u   pd=2.68u
* wire loads
Cw_o    o    vss  {cw_tspc16_o}
.ends tspc16
