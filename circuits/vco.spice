* ----------------------------------------------------------------------------
* vco.spice  class-C LC oscillator core, band bank, tail DAC
* ----------------------------------------------------------------------------
* The coil (coil.spice) connects outp and outn with its centre tap at vdd.
* The bank spans about 5.8 to 6.8 GHz at tt with the sampler, pkdet and divq
* on the tank; a higher band code adds capacitance and lowers the frequency.

.subckt vco outp outn vctrl band0 band1 band2 band3 band4 band5
+ tail0 tail1 tail2 tail3 tail4 en ib vdd vss

* band lines held still at the tank's frequency
* The bank switches' Cgd couples the swing onto their gates; from a kit tie
* cell or a flop (kilohms) the lines followed it and the tank ran 17 MHz
* slow at band 22 against ideal sources (tt, whole deck). 0.4 pF a line
* leaves 1.3 MHz (doc/notes/vco-band-line-coupling.md).
XCd0  band0 vss cap_cmim w=16.3u l=16.3u
XCd1  band1 vss cap_cmim w=16.3u l=16.3u
XCd2  band2 vss cap_cmim w=16.3u l=16.3u
XCd3  band3 vss cap_cmim w=16.3u l=16.3u
XCd4  band4 vss cap_cmim w=16.3u l=16.3u
XCd5  band5 vss cap_cmim w=16.3u l=16.3u

* enable
XMie  enb en   vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMip  enb en   vdd vdd sg13_lv_pmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* cross-coupled pair
* 48 um for gm at about 0.5 mA a side; minimum length for the least drain
* capacitance
XM1   outp gp tl vss sg13_lv_nmos w=48u l=0.13u ng=16 as=10.3p ad=9.12p ps=62.3u pd=54.1u
XM2   outn gn tl vss sg13_lv_nmos w=48u l=0.13u ng=16 as=10.3p ad=9.12p ps=62.3u pd=54.1u

* gate coupling
* 250 fF against about 45 fF of gate keeps 85 % of the drain swing; the
* tank's amplitude is small, so every millivolt at the gates counts for
* start-up
XCc1  outn gp cap_cmim w=13u l=13u
XCc2  outp gn cap_cmim w=13u l=13u

* gate bias below the drains
* vb at 0.7 vdd keeps the tail node above 0.2 V at slow, so the DAC's
* mirrors stay saturated; 20 kohm is far above the gate's reactance
XRg1  gp vb vss rppd w=0.5u l=38.5u b=0
XRg2  gn vb vss rppd w=0.5u l=38.5u b=0
XMvb  vbt enb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XRvt  vbt vb  vss rppd w=0.5u l=27.7u b=0
XRvb  vb  vss vss rppd w=0.5u l=64.6u b=0
XCvb  vb  vss cap_cmim w=20u l=20u

* tail capacitor
XCt   tl vss cap_cmim w=36.5u l=36.5u

* tail DAC
* ib is 20 uA at tt (ib_vco of bias). The base mirror gives 44 ib whenever
* enabled, and each LSB adds one ib: the logic's codes 8 to 24 give about
* 1.1 to 1.4 mA at tt. The base is set so that cold corners still trip pkdet
* by code 24; fast then trips at the start-up code, about 25 mV above its
* threshold. A step moves the amplitude by about 5 mV.
XMd   ib ib vss vss sg13_lv_nmos w=2u   l=0.5u ng=1  as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMoff ib enb vss vss sg13_lv_nmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMtb  tl  ib vss vss sg13_lv_nmos w=88u  l=0.5u ng=22 as=18.1p ad=16.7p ps=105u  pd=94.6u
XMt0  x0  ib vss vss sg13_lv_nmos w=2u   l=0.5u ng=1  as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMt1  x1  ib vss vss sg13_lv_nmos w=4u   l=0.5u ng=2  as=1.36p ad=0.76p ps=9.36u pd=4.76u
XMt2  x2  ib vss vss sg13_lv_nmos w=8u   l=0.5u ng=4  as=2.12p ad=1.52p ps=14.1u pd=9.52u
XMt3  x3  ib vss vss sg13_lv_nmos w=16u  l=0.5u ng=8  as=3.64p ad=3.04p ps=23.6u pd=19u
XMt4  x4  ib vss vss sg13_lv_nmos w=32u  l=0.5u ng=16 as=6.68p ad=6.08p ps=42.7u pd=38.1u
XMs0  tl  tail0 x0 vss sg13_lv_nmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMs1  tl  tail1 x1 vss sg13_lv_nmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMs2  tl  tail2 x2 vss sg13_lv_nmos w=2u   l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMs3  tl  tail3 x3 vss sg13_lv_nmos w=4u   l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
XMs4  tl  tail4 x4 vss sg13_lv_nmos w=8u   l=0.13u ng=4 as=2.12p ad=1.52p ps=14.1u pd=9.52u

* varactor
* Four gate-coupled inversion-mode slices a side, channels on vctrl. Each
* gate is biased through rppd from its own tap, 0.6, 0.73, 0.87 and 1.0
* vdd, so the slices' C-V transitions are staggered across the control
* window and their sum gives about 72 MHz/V within 20 % from 0.3 to 0.9 V.
XMvr  vrt  enb  vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XRv43 vrt  v3   vss rppd w=0.5u l=25u b=0
XRv32 v3   v2   vss rppd w=0.5u l=27u b=0
XRv21 v2   v1   vss rppd w=0.5u l=25u b=0
XRv10 v1   vss  vss rppd w=0.5u l=115.4u b=0
XCv1  v1   vss  cap_cmim w=10u l=10u
XCv2  v2   vss  cap_cmim w=10u l=10u
XCv3  v3   vss  cap_cmim w=10u l=10u
XCv4  vrt  vss  cap_cmim w=10u l=10u

XCp1  outp gv1p cap_cmim w=5u l=5u
XCn1  outn gv1n cap_cmim w=5u l=5u
XRp1  gv1p v1   vss rppd w=0.5u l=38.5u b=0
XRn1  gv1n v1   vss rppd w=0.5u l=38.5u b=0
XMv1p vctrl gv1p vctrl vss sg13_lv_nmos w=0.26u l=0.4u ng=1 rfmode=1 as=0.0884p ad=0.0884p ps=1.2u pd=1.2u
XMv1n vctrl gv1n vctrl vss sg13_lv_nmos w=0.26u l=0.4u ng=1 rfmode=1 as=0.0884p ad=0.0884p ps=1.2u pd=1.2u

XCp2  outp gv2p cap_cmim w=5u l=5u
XCn2  outn gv2n cap_cmim w=5u l=5u
XRp2  gv2p v2   vss rppd w=0.5u l=38.5u b=0
XRn2  gv2n v2   vss rppd w=0.5u l=38.5u b=0
XMv2p vctrl gv2p vctrl vss sg13_lv_nmos w=0.26u l=0.4u ng=1 rfmode=1 as=0.0884p ad=0.0884p ps=1.2u pd=1.2u
XMv2n vctrl gv2n vctrl vss sg13_lv_nmos w=0.26u l=0.4u ng=1 rfmode=1 as=0.0884p ad=0.0884p ps=1.2u pd=1.2u

XCp3  outp gv3p cap_cmim w=5u l=5u
XCn3  outn gv3n cap_cmim w=5u l=5u
XRp3  gv3p v3   vss rppd w=0.5u l=38.5u b=0
XRn3  gv3n v3   vss rppd w=0.5u l=38.5u b=0
XMv3p vctrl gv3p vctrl vss sg13_lv_nmos w=0.15u l=0.4u ng=1 rfmode=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMv3n vctrl gv3n vctrl vss sg13_lv_nmos w=0.15u l=0.4u ng=1 rfmode=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u

* the slice at vdd is the largest: it alone still moves above vctrl = 0.8 V,
* and the slice below it is the smallest, or Kvco peaks near 0.75 V
XCp4  outp gv4p cap_cmim w=5u l=5u
XCn4  outn gv4n cap_cmim w=5u l=5u
XRp4  gv4p vrt  vss rppd w=0.5u l=38.5u b=0
XRn4  gv4n vrt  vss rppd w=0.5u l=38.5u b=0
XMv4p vctrl gv4p vctrl vss sg13_lv_nmos w=0.75u l=0.4u ng=1 rfmode=1 as=0.255p ad=0.255p ps=2.18u pd=2.18u
XMv4n vctrl gv4n vctrl vss sg13_lv_nmos w=0.75u l=0.4u ng=1 rfmode=1 as=0.255p ad=0.255p ps=2.18u pd=2.18u

* fixed tank capacitance
XCp   outp outn cap_cmim w=9.8u l=9.8u

* band bank
* Binary cmim pairs across the tank with a 2 um switch finger a unit
* (about 3.6 fF a side). The four small bits are drawn 28, 14, 7 and 3 %
* larger than binary: the fixed capacitance on their switch nodes takes a
* larger share of them when off, and without it the step from 31 to 32 was
* 2.4 times the others. The switch nodes are pulled to 0 through 20 kohm
* when the bit is on and to vdd when it is off, to cut the junctions'
* capacitance.
XCa0  outp a0 cap_cmim w=1.55u l=1.99u
XCb0  outn b0 cap_cmim w=1.55u l=1.99u
XMb0  a0 band0 b0 vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XRa0  a0 k0 vss rppd w=0.5u l=38.5u b=0
XRb0  b0 k0 vss rppd w=0.5u l=38.5u b=0
XMk0n k0 band0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMk0p k0 band0 vdd vdd sg13_lv_pmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

XCa1  outp a1 cap_cmim w=1.55u l=3.54u
XCb1  outn b1 cap_cmim w=1.55u l=3.54u
XMb1  a1 band1 b1 vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
XRa1  a1 k1 vss rppd w=0.5u l=38.5u b=0
XRb1  b1 k1 vss rppd w=0.5u l=38.5u b=0
XMk1n k1 band1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMk1p k1 band1 vdd vdd sg13_lv_pmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

XCa2  outp a2 cap_cmim w=3.1u l=3.31u
XCb2  outn b2 cap_cmim w=3.1u l=3.31u
XMb2  a2 band2 b2 vss sg13_lv_nmos w=8u l=0.13u ng=4 as=2.12p ad=1.52p ps=14.1u pd=9.52u
XRa2  a2 k2 vss rppd w=0.5u l=38.5u b=0
XRb2  b2 k2 vss rppd w=0.5u l=38.5u b=0
XMk2n k2 band2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMk2p k2 band2 vdd vdd sg13_lv_pmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

XCa3  outp a3 cap_cmim w=3.1u l=6.36u
XCb3  outn b3 cap_cmim w=3.1u l=6.36u
XMb3  a3 band3 b3 vss sg13_lv_nmos w=16u l=0.13u ng=8 as=3.64p ad=3.04p ps=23.6u pd=19u
XRa3  a3 k3 vss rppd w=0.5u l=38.5u b=0
XRb3  b3 k3 vss rppd w=0.5u l=38.5u b=0
XMk3n k3 band3 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMk3p k3 band3 vdd vdd sg13_lv_pmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

XCa4  outp a4 cap_cmim w=6.2u l=6.26u
XCb4  outn b4 cap_cmim w=6.2u l=6.26u
XMb4  a4 band4 b4 vss sg13_lv_nmos w=32u l=0.13u ng=16 as=6.68p ad=6.08p ps=42.7u pd=38.1u
XRa4  a4 k4 vss rppd w=0.5u l=38.5u b=0
XRb4  b4 k4 vss rppd w=0.5u l=38.5u b=0
XMk4n k4 band4 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMk4p k4 band4 vdd vdd sg13_lv_pmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

XCa5  outp a5 cap_cmim w=6.2u l=12.4u
XCb5  outn b5 cap_cmim w=6.2u l=12.4u
XMb5  a5 band5 b5 vss sg13_lv_nmos w=64u l=0.13u ng=32 as=12.8p ad=12.2p ps=80.8u pd=76.2u
XRa5  a5 k5 vss rppd w=0.5u l=38.5u b=0
XRb5  b5 k5 vss rppd w=0.5u l=38.5u b=0
XMk5n k5 band5 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMk5p k5 band5 vdd vdd sg13_lv_pmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* wire loads
Cw_outp outp vss {cw_vco_tank}
Cw_outn outn vss {cw_vco_tank}
Cw_tl   tl   vss {cw_vco_tail}
Cw_ib   ib   vss {cw_vco_ib}
.ends vco
