* ----------------------------------------------------------------------------
* obuf.spice  parkable CML output buffers for the I and Q clocks
* ----------------------------------------------------------------------------
* Each buffer's input pair sits under a steering level: in run its I-side
* drain feeds oin, in park it feeds oip, so the output rests with oip below
* oin and keeps its tail current. park is retimed by a chain of CML latches
* clocked by the buffers' own inputs, and the steering moves only while that
* channel is low: L1 (Q low), L2 (I high), L3 (I low) steers I, L4 (Q low)
* steers Q a quarter period later. Small pre-drivers take divq's outputs,
* and their outputs are AC-coupled down to about 0.85 V so that the input
* pairs and latch clock pairs have headroom.

* CML latch: transparent while cp > cn, q follows d
* The clock pair runs at low current density: its gates swing only 0.17 V a
* side, and a pair that does not switch fully lets the data leak through
* while the latch should hold.
.subckt obuf_latch dp dn cp cn qp qn nb vdd vss

* loads, 0.4 V swing at 0.2 mA
XR1  vdd   qp    vss  rppd w=0.5u l=3.7u b=0
XR2  vdd   qn    vss  rppd w=0.5u l=3.7u b=0

* tail and clock pair
XM1  t     nb    vss   vss  sg13_lv_nmos w=10u  l=0.3u  ng=2 as=3.4p  ad=1.9p  ps=21.36u pd=10.76u
XM2  sd    cp    t     vss  sg13_lv_nmos w=8u   l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
XM3  sh    cn    t     vss  sg13_lv_nmos w=8u   l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u

* data pair and hold pair
XM4  qn    dp    sd    vss  sg13_lv_nmos w=3u   l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u  pd=6.68u
XM5  qp    dn    sd    vss  sg13_lv_nmos w=3u   l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u  pd=6.68u
XM6  qn    qp    sh    vss  sg13_lv_nmos w=3u   l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u  pd=6.68u
XM7  qp    qn    sh    vss  sg13_lv_nmos w=3u   l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u  pd=6.68u

.ends obuf_latch


* parkable buffer: gp gn are the AC-coupled inputs, sp high parks
.subckt obuf_cml gp gn sp sn op on nb vdd vss

* loads, 375 ohm: 0.4 V a side at full current, 65 ps with 150 fF
XR1  vdd   op    vss  rppd w=4u l=5.5u b=0
XR2  vdd   on    vss  rppd w=4u l=5.5u b=0

* tail, 1.1 mA from 20 uA
XM1  cs    nb    vss   vss  sg13_lv_nmos w=52u  l=0.3u  ng=4 as=13.78p ad=9.88p ps=80.12u pd=53.52u

* input pair, wide for gain on 0.36 V differential peak to peak
XM2  xp    gp    cs    vss  sg13_lv_nmos w=48u  l=0.13u ng=8 as=10.92p ad=9.12p ps=63.64u pd=51.04u
XM3  xn    gn    cs    vss  sg13_lv_nmos w=48u  l=0.13u ng=8 as=10.92p ad=9.12p ps=63.64u pd=51.04u

* steering of the gp side: to on in run, to op in park
XM4  on    sn    xp    vss  sg13_lv_nmos w=12u  l=0.13u ng=4 as=3.18p ad=2.28p ps=20.12u pd=13.52u
XM5  op    sp    xp    vss  sg13_lv_nmos w=12u  l=0.13u ng=4 as=3.18p ad=2.28p ps=20.12u pd=13.52u

* the gn side always to op; the off device mirrors XM5's load on xp and on
XM6  op    vdd   xn    vss  sg13_lv_nmos w=12u  l=0.13u ng=4 as=3.18p ad=2.28p ps=20.12u pd=13.52u
XM7  on    vss   xn    vss  sg13_lv_nmos w=12u  l=0.13u ng=4 as=3.18p ad=2.28p ps=20.12u pd=13.52u

.ends obuf_cml


* pre-driver: keeps divq's load near 12 fF a side; the 48 um output pairs
* and the latch clocks hang on its 375 ohm loads instead
.subckt obuf_pre ip in op on nb vdd vss

* loads, 0.2 V a side at 0.53 mA
XR1  vdd   op    vss  rppd w=2u l=2.6u b=0
XR2  vdd   on    vss  rppd w=2u l=2.6u b=0

* tail, 0.53 mA from 20 uA
XM1  cs    nb    vss   vss  sg13_lv_nmos w=25u  l=0.3u  ng=4 as=6.62p ad=4.75p ps=39.6u  pd=26.5u

* input pair
XM2  on    ip    cs    vss  sg13_lv_nmos w=8u   l=0.13u ng=2 as=2.72p ad=1.52p ps=17.4u  pd=8.76u
XM3  op    in    cs    vss  sg13_lv_nmos w=8u   l=0.13u ng=2 as=2.72p ad=1.52p ps=17.4u  pd=8.76u

.ends obuf_pre


.subckt obuf ip in qp qn park en ib oip oin oqp oqn vdd vss

* bias: ib into the mirror diode through 17 kohm; ib sits at 0.87 V and
* biases the AC-coupled gates
XR1  ib    nb    vss  rppd w=0.5u l=33u b=0
XM1  nb    nb    vss   vss  sg13_lv_nmos w=1u   l=0.3u  ng=1 as=0.34p ad=0.34p ps=2.68u  pd=2.68u
XC1  ib    vss   cap_cmim w=12u l=12u

* enable: en low grounds the mirror, no tail current flows
XM2  enb   en    vdd   vdd  sg13_lv_pmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u  pd=2.68u
XM3  enb   en    vss   vss  sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u  pd=1.68u
XM4  nb    enb   vss   vss  sg13_lv_nmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u  pd=2.68u

* pre-drivers
XPI  ip    in    pip  pin  nb  vdd  vss  obuf_pre
XPQ  qp    qn    pqp  pqn  nb  vdd  vss  obuf_pre

* input coupling, 730 fF against about 80 fF of gates, 5 kohm bias
* feeds: 4 ns to settle, corner 40 MHz
XC3  pip   gip   cap_cmim w=22u l=22u
XC4  pin   gin   cap_cmim w=22u l=22u
XC5  pqp   gqp   cap_cmim w=22u l=22u
XC6  pqn   gqn   cap_cmim w=22u l=22u
XR2  ib    gip   vss  rppd w=0.5u l=9.6u b=0
XR3  ib    gin   vss  rppd w=0.5u l=9.6u b=0
XR4  ib    gqp   vss  rppd w=0.5u l=9.6u b=0
XR5  ib    gqn   vss  rppd w=0.5u l=9.6u b=0

* park complement for the first latch
XM5  parkb park  vdd   vdd  sg13_lv_pmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u  pd=2.68u
XM6  parkb park  vss   vss  sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u  pd=1.68u

* park retiming; each input pair clocks two latches
XL1  park  parkb gqn  gqp  s1p  s1n  nb  vdd  vss  obuf_latch
XL2  s1p   s1n   gip  gin  s2p  s2n  nb  vdd  vss  obuf_latch
XL3  s2p   s2n   gin  gip  s3p  s3n  nb  vdd  vss  obuf_latch
XL4  s3p   s3n   gqn  gqp  s4p  s4n  nb  vdd  vss  obuf_latch

* buffers
XI   gip   gin   s3p  s3n  oip  oin  nb  vdd  vss  obuf_cml
XQ   gqp   gqn   s4p  s4n  oqp  oqn  nb  vdd  vss  obuf_cml

* wire loads
Cw_ip   ip   vss  {cw_obuf_in}
Cw_in   in   vss  {cw_obuf_in}
Cw_qp   qp   vss  {cw_obuf_in}
Cw_qn   qn   vss  {cw_obuf_in}
Cw_s3p  s3p  vss  {cw_obuf_park}
Cw_s3n  s3n  vss  {cw_obuf_park}
Cw_s4p  s4p  vss  {cw_obuf_park}
Cw_s4n  s4n  vss  {cw_obuf_park}
Cw_ib   ib   vss  {cw_obuf_ib}
Cw_nb   nb   vss  {cw_obuf_bias}
Cw_pip  pip  vss  {cw_obuf_pre}
Cw_pin  pin  vss  {cw_obuf_pre}
Cw_pqp  pqp  vss  {cw_obuf_pre}
Cw_pqn  pqn  vss  {cw_obuf_pre}
Cw_gip  gip  vss  {cw_obuf_gate}
Cw_gin  gin  vss  {cw_obuf_gate}
Cw_gqp  gqp  vss  {cw_obuf_gate}
Cw_gqn  gqn  vss  {cw_obuf_gate}
Cw_s1p  s1p  vss  {cw_obuf_latch}
Cw_s1n  s1n  vss  {cw_obuf_latch}
Cw_s2p  s2p  vss  {cw_obuf_latch}
Cw_s2n  s2n  vss  {cw_obuf_latch}
Cw_pkb  parkb  vss  {cw_obuf_parkb}

.ends obuf
