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
* ib is 19.2 uA at tt (ib_vco of bias: vdd/4 across rppd, flat in
* temperature; 18 % more at fast and 15 % less at slow, where the tank
* needs less and more: doc/notes/vco-tail-current-corners.md). The tail
* is (32 + 2 code) ib; the logic's binary search of codes 1 to 31 spans
* 34 to 94 ib, 2.8 : 1. pkdet trips at about 48 ib at fast and 80 ib at
* slow, codes 8 and 24, seven codes from either end, and near code 13 at
* tt. Code 16, the search's first trial, is 64 ib: about 1.43 mA at ff
* 1.26 V 105 C, within the stress limit there. A code moves the amplitude
* by about 13 mV at tt.
* diode: one 2 um finger at ib; every mirror is counted in its fingers
XMd   ib  ib  vss vss sg13_lv_nmos w=2u l=0.5u ng=1  as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMoff ib  enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* low-pass from the diode to the mirror gates: 10.6 kohm against 4.1 pF
* and 1.4 pF of gates, a corner near 2.7 MHz, above which the bias
* block's and the diode's flicker no longer reach the tail 60 times
* larger; tau is 58 ns, and the charge a bit's mirror moves when its
* switch turns, over 5.5 pF, shifts the gates by under 2 mV
XRlp  ib  ibf vss rppd w=0.5u l=20.4u b=0
XClp  ibf vss cap_cmim w=52u l=52u
XMofg ibf enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* base, 32 ib, and bits of 2, 4, 8, 16 and 32 ib, all in the diode's fingers
XMtb  tl  ibf vss vss sg13_lv_nmos w=64u l=0.5u ng=32 as=12.8p ad=12.2p ps=80.8u pd=76.2u
XMt0  x0  ibf vss vss sg13_lv_nmos w=4u  l=0.5u ng=2  as=1.36p ad=0.76p ps=9.36u pd=4.76u
XMt1  x1  ibf vss vss sg13_lv_nmos w=8u  l=0.5u ng=4  as=2.12p ad=1.52p ps=14.1u pd=9.52u
XMt2  x2  ibf vss vss sg13_lv_nmos w=16u l=0.5u ng=8  as=3.64p ad=3.04p ps=23.6u pd=19u
XMt3  x3  ibf vss vss sg13_lv_nmos w=32u l=0.5u ng=16 as=6.68p ad=6.08p ps=42.7u pd=38.1u
XMt4  x4  ibf vss vss sg13_lv_nmos w=64u l=0.5u ng=32 as=12.8p ad=12.2p ps=80.8u pd=76.2u
* switches at 0.5 um a 40 uA, so that their drop leaves the mirrors
* saturated with the tail node near 0.25 V
XMs0  tl  tail0 x0 vss sg13_lv_nmos w=1u  l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMs1  tl  tail1 x1 vss sg13_lv_nmos w=2u  l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMs2  tl  tail2 x2 vss sg13_lv_nmos w=4u  l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
XMs3  tl  tail3 x3 vss sg13_lv_nmos w=8u  l=0.13u ng=4 as=2.12p ad=1.52p ps=14.1u pd=9.52u
XMs4  tl  tail4 x4 vss sg13_lv_nmos w=16u l=0.13u ng=8 as=3.64p ad=3.04p ps=23.6u pd=19u

* varactor
* Six gate-coupled inversion-mode slices a side. Each gate is coupled from
* the tank by 37 fF of cmim and biased through 20 kohm of rppd from a tap of
* a vdd ladder; a slice's C-V transition lies where its gate tap less its
* channel is near Vth (0.36 to 0.42 V at l = 0.4 um, slow and fast alike).
* Three slices have their channels on vctrl, so they switch at about
* tap - Vth: 0.2 to 0.5 V. A gate tap cannot rise above vdd, so no such
* slice moves above about vdd - Vth = 0.72 V at slow (the note "vco: where
* Kvco departs at slow and fast"). The other three have their channels on vcs,
* vctrl less one threshold from a source follower, so they switch near
* vctrl = tap and reach the window's top at every corner. Both kinds lower
* the capacitance as vctrl rises: Kvco stays positive. Sizes from single-
* slice runs of the osc bench's Kvco session at slow and fast, summed and
* refined twice on the whole set: 58 to 65 MHz/V at slow, 74 to 82 at fast,
* 65 to 74 at tt from 0.3 to 0.9 V (the note "vco: no slice could move
* above vdd - Vth").
XMvr  vrt  enb  vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* taps 0.44, 0.56, 0.74 and 0.87 vdd; about 100 kohm, 12 uA at tt
XRv43 vrt  v4   vss rppd w=0.5u l=25u b=0
XRv32 v4   v3   vss rppd w=0.5u l=25u b=0
XRv21 v3   v2   vss rppd w=0.5u l=34.6u b=0
XRv10 v2   v1   vss rppd w=0.5u l=23.1u b=0
XRv0  v1   vss  vss rppd w=0.5u l=84.7u b=0
XCv1  v1   vss  cap_cmim w=10u l=10u
XCv2  v2   vss  cap_cmim w=10u l=10u
XCv3  v3   vss  cap_cmim w=10u l=10u
XCv4  v4   vss  cap_cmim w=10u l=10u

* control shifted down by a threshold
* The follower is the slices' own device and length, so its Vgs tracks their
* Vth over process and temperature: at 0.5 to 4 uA through 100 kohm (vctrl
* 0.3 to 0.9 V) it is 0.25 to 0.44 V, 0.39 V at 0.7 V at slow and fast
* alike, and vcs follows vctrl with a gain of 0.72 (body effect), which
* widens the top slices' transitions. Its gate is vctrl (no DC load on the filter);
* 150 fF holds vcs still at the tank's frequency, where the two sides'
* channel currents cancel anyway. Off with en.
XMf   vdd  vctrl vcs vss sg13_lv_nmos w=1u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMfe  vcs  en   vfs vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XRf   vfs  vss  vss rppd w=0.5u l=200u b=0
XCf   vcs  vss  cap_cmim w=10u l=10u

* channels on vctrl: the window's lower half; the lowest tap sets fast's
* 0.3 to 0.4 V segment, where the old 0.6 vdd tap left Kvco at 49 MHz/V
XCp1  outp gv1p cap_cmim w=5u l=5u
XCn1  outn gv1n cap_cmim w=5u l=5u
XRp1  gv1p v1   vss rppd w=0.5u l=38.5u b=0
XRn1  gv1n v1   vss rppd w=0.5u l=38.5u b=0
XMv1p vctrl gv1p vctrl vss sg13_lv_nmos w=0.21u l=0.4u ng=1 rfmode=1 as=0.0714p ad=0.0714p ps=1.1u pd=1.1u
XMv1n vctrl gv1n vctrl vss sg13_lv_nmos w=0.21u l=0.4u ng=1 rfmode=1 as=0.0714p ad=0.0714p ps=1.1u pd=1.1u

XCp2  outp gv2p cap_cmim w=5u l=5u
XCn2  outn gv2n cap_cmim w=5u l=5u
XRp2  gv2p v2   vss rppd w=0.5u l=38.5u b=0
XRn2  gv2n v2   vss rppd w=0.5u l=38.5u b=0
XMv2p vctrl gv2p vctrl vss sg13_lv_nmos w=0.35u l=0.4u ng=1 rfmode=1 as=0.119p ad=0.119p ps=1.38u pd=1.38u
XMv2n vctrl gv2n vctrl vss sg13_lv_nmos w=0.35u l=0.4u ng=1 rfmode=1 as=0.119p ad=0.119p ps=1.38u pd=1.38u

XCp3  outp gv3p cap_cmim w=5u l=5u
XCn3  outn gv3n cap_cmim w=5u l=5u
XRp3  gv3p v3   vss rppd w=0.5u l=38.5u b=0
XRn3  gv3n v3   vss rppd w=0.5u l=38.5u b=0
XMv3p vctrl gv3p vctrl vss sg13_lv_nmos w=0.19u l=0.4u ng=1 rfmode=1 as=0.0646p ad=0.0646p ps=1.06u pd=1.06u
XMv3n vctrl gv3n vctrl vss sg13_lv_nmos w=0.19u l=0.4u ng=1 rfmode=1 as=0.0646p ad=0.0646p ps=1.06u pd=1.06u

* channels on vcs: the upper half. The follower's gain of 0.72 and the
* wider swing-averaged bell make them wider than the slices above; the top
* one is the largest, since nothing moves above it
XCp4  outp gs2p cap_cmim w=5u l=5u
XCn4  outn gs2n cap_cmim w=5u l=5u
XRp4  gs2p v2   vss rppd w=0.5u l=38.5u b=0
XRn4  gs2n v2   vss rppd w=0.5u l=38.5u b=0
XMs2p vcs  gs2p vcs  vss sg13_lv_nmos w=0.93u l=0.4u ng=1 rfmode=1 as=0.316p ad=0.316p ps=2.54u pd=2.54u
XMs2n vcs  gs2n vcs  vss sg13_lv_nmos w=0.93u l=0.4u ng=1 rfmode=1 as=0.316p ad=0.316p ps=2.54u pd=2.54u

XCp5  outp gs3p cap_cmim w=5u l=5u
XCn5  outn gs3n cap_cmim w=5u l=5u
XRp5  gs3p v3   vss rppd w=0.5u l=38.5u b=0
XRn5  gs3n v3   vss rppd w=0.5u l=38.5u b=0
XMs3p vcs  gs3p vcs  vss sg13_lv_nmos w=0.19u l=0.4u ng=1 rfmode=1 as=0.0646p ad=0.0646p ps=1.06u pd=1.06u
XMs3n vcs  gs3n vcs  vss sg13_lv_nmos w=0.19u l=0.4u ng=1 rfmode=1 as=0.0646p ad=0.0646p ps=1.06u pd=1.06u

XCp6  outp gs4p cap_cmim w=5u l=5u
XCn6  outn gs4n cap_cmim w=5u l=5u
XRp6  gs4p v4   vss rppd w=0.5u l=38.5u b=0
XRn6  gs4n v4   vss rppd w=0.5u l=38.5u b=0
XMs4p vcs  gs4p vcs  vss sg13_lv_nmos w=1.18u l=0.4u ng=1 rfmode=1 as=0.401p ad=0.401p ps=3.04u pd=3.04u
XMs4n vcs  gs4n vcs  vss sg13_lv_nmos w=1.18u l=0.4u ng=1 rfmode=1 as=0.401p ad=0.401p ps=3.04u pd=3.04u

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
