* ----------------------------------------------------------------------------
* classc_vco.spice  vcotx: the class-C core variant of attempt 3
* ----------------------------------------------------------------------------
* Design-time netlist for benches/classc.sp and classc_start.sp, not a block
* of the design. It is circuits/vco.spice with its pair, gate coupling and
* gate bias replaced (the sections from "cross-coupled pair" to the line
* before "tail capacitor") and three ports more: the gates come from the
* secondary of coiltx (gp, gn, its tap gc), the coil's tap from tankreg.
* Every other section is a copy of vco's (band lines, enable, tail
* capacitor, tail DAC, varactor, bank, wire loads) but for wfix, the fixed
* tank capacitor's side. It stays out of circuits/ so that the design's vco
* and its 18 ports, which the top level and the benches use, are unchanged;
* taken in, vco would take this pair and gate section and the three ports.
.subckt vcotx outp outn gp gn gc vctrl band0 band1 band2 band3 band4 band5
+ tail0 tail1 tail2 tail3 tail4 en ib vdd vss wfix=5u wpair=48u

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

* cross-coupled pair (attempt 3: class C on a transformer-coupled gate drive)
* wpair = 48 um, 16 fingers: about 2.5 mA of peak current at 0.2 to 0.3 V of
* gate bias over the tail node. 36 um left the angle about 8 degrees wider
* at the same swing; 64 and 80 um gained under 5 degrees and pulled band 32
* down by about 0.2 and 0.4 GHz (design-time runs). Minimum length for the
* steepest turn-off. wpair is a parameter for those runs only.
XM1   outp gp tl vss sg13_lv_nmos w={wpair} l=0.13u ng={wpair/3u} as={(wpair/6u+1)*1.14p} ad={wpair/6u*1.14p} ps={(wpair/6u+1)*6.92u} pd={wpair/6u*6.76u}
XM2   outn gn tl vss sg13_lv_nmos w={wpair} l=0.13u ng={wpair/3u} as={(wpair/6u+1)*1.14p} ad={wpair/6u*1.14p} ps={(wpair/6u+1)*6.92u} pd={wpair/6u*6.76u}

* gate coupling
* The gates hang on the secondary of coiltx (gp, gn), which swings about 1.4
* times the drains; its centre tap gc carries their DC bias. No coupling
* capacitor and no gate resistor.

* feedback gate bias (the class-C thesis, chapter 1, section 6.2: dynamic
* bias). A PMOS pair compares the tail node with vr = 0.18 vdd, the level at
* which the tail DAC's 0.5 um mirrors stay saturated at slow, and
* integrates the difference on Cgc. At enable gc rises until the pair
* starts the tank (about 75 ns at tt); as the swing grows the pair conducts
* only on its peaks, the tail node rises and gc falls until the tail node
* sits at vr again (gc 0.40 / 0.44 / 0.48 V at fast / tt / slow, band 32).
* In standby gc is held at vss.
* reference: 0.18 vdd, about 9 uA from vdd when enabled
XMrv  vrt  enb  vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XRr1  vrt  vr   vss rppd w=0.5u l=210u b=0
XRr2  vr   vss  vss rppd w=0.5u l=46u b=0
XCr   vr   vss  cap_cmim w=10u l=10u
* the tail node through 20 kohm and 0.6 pF: the 2f ripple out of the loop;
* 50 kohm left the loop underdamped at slow (a 150 ns swing to 5 % under
* its end after start-up), 20 kohm keeps it within 2.5 % (classc_start.sp)
XRtf  tl   tlf  vss rppd w=0.5u l=38.5u b=0
XCtf  tlf  vss  cap_cmim w=20u l=20u
* 10 uA tail from ib (20 uA) by a 1:2 NMOS mirror and a PMOS 1:1
XMgn  gbp  ib   vss vss sg13_lv_nmos w=1u   l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMgd  gbp  gbp  vdd vdd sg13_lv_pmos w=4u   l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMgt  gs   gbp  vdd vdd sg13_lv_pmos w=4u   l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* PMOS input pair at 0.2 V inputs; NMOS mirror load; vr on the diode side
* and tlf on gc's, so that a tail node above vr pulls gc down
XMga  ga   vr   gs  vdd sg13_lv_pmos w=4u   l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMgb  gc   tlf  gs  vdd sg13_lv_pmos w=4u   l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMla  ga   ga   vss vss sg13_lv_nmos w=1u   l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMlb  gc   ga   vss vss sg13_lv_nmos w=1u   l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* 1 pF on gc: about 100 ns of loop time constant, 65 ns to rise at enable,
* and the secondary's tap an AC ground at 2f (12 ohm)
XCgc  gc   vss  cap_cmim w=26u l=26u
* standby: gc to vss, the OTA's tail off
XMgo  gc   enb  vss vss sg13_lv_nmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMgf  gbp  en   vdd vdd sg13_lv_pmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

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

* fixed tank capacitance: wfix sets it (9.8 um as in vco for the 2 nH
* primary; less for a larger one, the budget that a larger coil takes)
XCp   outp outn cap_cmim w={wfix} l={wfix}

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
.ends vcotx

* ----------------------------------------------------------------------------
* coiltx  transformer-coupled tank coil for the class-C core (attempt 3)
* ----------------------------------------------------------------------------
* A stacked pair of windings. The primary (lp, ln, tap ct from tankreg) is
* the tank coil; the secondary (gp, gn, tap gc from the core's gate bias)
* drives the pair's gates, so their DC is set apart from the drains and
* their swing is stepped up from the tank's (the class-C oscillator thesis,
* chapter 2, section 2.1.1: the two-port transformer resonator). Each
* winding is a pi model of Q = 10 at 6.4 GHz; each half of the secondary is
* coupled to the primary half of the other side (k), so that gp swings with
* ln and gn with lp: the cross-coupling of the pair.
* lp and ls are differential; k about 0.8 is a stacked pair's coupling
* (thesis, chapter 3, section 3: close to 0.9 stacked); cps is the overlap
* capacitance of the stacked turns, end to end.
.subckt coiltx lp ln ct gp gn gc lpri=2.5n lsec=5.5n k=0.8 cw=15f cs=8f cps=10f
Lp      lp  mp  {lpri/2}
Rp      mp  ct  {6.2832*6.4e9*lpri/2/10}
Ln      ln  mn  {lpri/2}
Rn      mn  ct  {6.2832*6.4e9*lpri/2/10}
Lsp     gp  sp  {lsec/2}
Rsp     sp  gc  {6.2832*6.4e9*lsec/2/10}
Lsn     gn  sn  {lsec/2}
Rsn     sn  gc  {6.2832*6.4e9*lsec/2/10}
Kp      Ln  Lsp {k}
Kn      Lp  Lsn {k}
Cpp     lp  ct  {cw}
Cpn     ln  ct  {cw}
Csp     gp  gc  {cs}
Csn     gn  gc  {cs}
Cxp     ln  gp  {cps}
Cxn     lp  gn  {cps}
.ends coiltx
