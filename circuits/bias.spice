* ----------------------------------------------------------------------------
* bias.spice  constant-gm reference, mirrors, vmid buffer and lvl
* ----------------------------------------------------------------------------
* Six 20 uA outputs come from the constant-gm core, so each transconductance
* tracks 1/R of rppd. ib_vco is half that current and half vdd/4 across
* rppd, which is flat in temperature (see the tail current below).

.subckt bias en vmid lvl ib_vco ib_pump ib_divq ib_qbuf ib_div2 ib_div2d ib_obuf
+ vdd vss

* enable
XMie  enb  en   vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMip  enb  en   vdd vdd sg13_lv_pmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMep  p    en   vdd vdd sg13_lv_pmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMen  n1   enb  vss vss sg13_lv_nmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* constant-gm core
* K = 4; Rs sets 20 uA at tt (weak inversion: I = n Ut ln K / Rs)
* long devices for matching and output resistance at 1.14 V
XM1   n1   n1   vss vss sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM2a  p    n1   rs  vss sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM2b  p    n1   rs  vss sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM2c  p    n1   rs  vss sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM2d  p    n1   rs  vss sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XRs   rs   vss  vss rppd w=1u l=21.8u b=0
XM3   n1   p    vdd vdd sg13_lv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XM4   p    p    vdd vdd sg13_lv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XCp   p    vdd  cap_cmim w=10u l=10u

* start-up
* a weak PMOS holds st high until the core runs; st then pulls p down
XMs0  st   vss  vdd vdd sg13_lv_pmos w=0.5u l=10u  ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMs1  p    st   vss vss sg13_lv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMs2  st   n1   vss vss sg13_lv_nmos w=2u   l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMs3  st   enb  vss vss sg13_lv_nmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* 20 uA outputs
XMo1  ib_pump  p vdd vdd sg13_lv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMo2  ib_divq  p vdd vdd sg13_lv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMo3  ib_qbuf  p vdd vdd sg13_lv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMo4  ib_div2  p vdd vdd sg13_lv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMo5  ib_div2d p vdd vdd sg13_lv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMo6  ib_obuf  p vdd vdd sg13_lv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMo7  ta       p vdd vdd sg13_lv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMo8  tn       p vdd vdd sg13_lv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* reference dividers
* vdd/4 for the flat current, vdd/2 for vmid, 0.957 vdd for lvl (pkdet
* trips at 0.18 V a side at tt, 0.15 vdd, so that vdd, the amplitude and a
* tail step stay under 1.5 V at 1.26 V)
XRd1  vdd  d3   vss rppd w=0.5u l=96u b=0
XRd2  d3   d2   vss rppd w=0.5u l=96u b=0
XRd3  d2   d1   vss rppd w=0.5u l=96u b=0
XRd4  d1   vss  vss rppd w=0.5u l=96u b=0
XCd1  d1   vss  cap_cmim w=10u l=10u
XCd2  d2   vss  cap_cmim w=10u l=10u
XRl1  vdd  lvl  vss rppd w=0.5u l=1.75u b=0
XRl2  lvl  vss  vss rppd w=0.5u l=44.5u b=0
XCl   lvl  vss  cap_cmim w=10u l=10u

* flat current: vdd/4 across Rv by a PMOS-input amplifier
* 15 kohm gives 20 uA at tt; the amplifier's pair runs on 20 uA from ta
XMa1  an   d1   ta  vdd sg13_lv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMa2  ag   xv   ta  vdd sg13_lv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMa3  an   an   vss vss sg13_lv_nmos w=1u l=1u   ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMa4  ag   an   vss vss sg13_lv_nmos w=1u l=1u   ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XCa   ag   vss  cap_cmim w=20u l=20u
XMpa  pv   ag   xv  vss sg13_lv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XRv   xv   vss  vss rppd w=1u l=57.7u b=0
XMpd  pv   pv   vdd vdd sg13_lv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMpe  pv   en   vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* tail current, 17 uA from the constant-gm core and 3 uA flat
* At its small amplitude the tank runs near its start-up limit, and the
* current it needs rises from fast to slow by about a fifth. The
* constant-gm part follows that and the rppd corners, so the logic's tail
* codes 8 to 24 serve every corner; the flat part keeps a code held through
* a temperature change within the stress limit.
XMpo  ib_vco pv vdd vdd sg13_lv_pmos w=0.6u l=1u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMo9  ib_vco p  vdd vdd sg13_lv_pmos w=3.4u l=1u ng=1 as=1.16p ad=1.16p ps=7.48u pd=7.48u

* vmid buffer: NMOS-input pair, PMOS output stage, 100 uA sink
XMb1  tn   tn   vss vss sg13_lv_nmos w=2u  l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMb2  tv   tn   vss vss sg13_lv_nmos w=4u  l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMb3  vmid tn   vss vss sg13_lv_nmos w=10u l=1u ng=2 as=3.4p ad=1.9p ps=21.4u pd=10.8u
XMv1  vn   vmid tv  vss sg13_lv_nmos w=4u  l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMv2  vg   d2   tv  vss sg13_lv_nmos w=4u  l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMv3  vn   vn   vdd vdd sg13_lv_pmos w=2u  l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMv4  vg   vn   vdd vdd sg13_lv_pmos w=2u  l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMvo  vmid vg   vdd vdd sg13_lv_pmos w=20u l=0.13u ng=4 as=5.3p ad=3.8p ps=32.1u pd=21.5u
XCv   vg   vmid cap_cmim w=10u l=10u
XMve  vg   en   vdd vdd sg13_lv_pmos w=1u  l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends bias
