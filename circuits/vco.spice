* ----------------------------------------------------------------------------
* vco.spice  class-C LC oscillator core, band bank, tail DAC
* ----------------------------------------------------------------------------
* The coil (coil.spice) connects outp and outn with its centre tap at vdd.

.subckt vco outp outn vctrl band0 band1 band2 band3 band4 band5
+ tail0 tail1 tail2 tail3 tail4 en ib vdd vss

* enable
XMie  enb en   vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMip  enb en   vdd vdd sg13_lv_pmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* cross-coupled pair
* 24 um carries the class-C current pulses (about 4x the tail average) at a
* modest overdrive; minimum length for the least drain capacitance
XM1   outp gp tl vss sg13_lv_nmos w=48u l=0.13u ng=16 as=10.3p ad=9.12p ps=62.3u pd=54.1u
XM2   outn gn tl vss sg13_lv_nmos w=48u l=0.13u ng=16 as=10.3p ad=9.12p ps=62.3u pd=54.1u

* gate coupling
* 150 fF against about 30 fF of gate keeps 80 % of the drain swing
XCc1  outn gp cap_cmim w=10u l=10u
XCc2  outp gn cap_cmim w=10u l=10u

* gate bias below the drains
* vb at 0.75 vdd biases the pair near threshold (class C); 20 kohm keeps
* the bias path far above the gate's reactance at 6.4 GHz
XRg1  gp vb vss rppd w=0.5u l=38.5u b=0
XRg2  gn vb vss rppd w=0.5u l=38.5u b=0
XMvb  vbt enb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XRvt  vbt vb  vss rppd w=0.5u l=23.1u b=0
XRvb  vb  vss vss rppd w=0.5u l=69.2u b=0
XCvb  vb  vss cap_cmim w=20u l=20u

* tail capacitor
* 2 pF holds the tail node through the current pulses (class-C operation)
XCt   tl vss cap_cmim w=36.5u l=36.5u

* tail current DAC
* ib is 20 uA and temperature-flat; each LSB mirrors it by 5 (100 uA), so
* codes 0 to 31 give 0 to 3.1 mA. Long mirrors for matching and output
* resistance; the series switches are sized for about 50 mV at full code.
XMd   ib ib vss vss sg13_lv_nmos w=2u   l=0.5u ng=1  as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMoff ib enb vss vss sg13_lv_nmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMt0  x0  ib vss vss sg13_lv_nmos w=10u  l=0.5u ng=2  as=3.4p  ad=1.9p  ps=21.4u pd=10.8u
XMt1  x1  ib vss vss sg13_lv_nmos w=20u  l=0.5u ng=2  as=6.8p  ad=3.8p  ps=41.4u pd=20.8u
XMt2  x2  ib vss vss sg13_lv_nmos w=40u  l=0.5u ng=4  as=10.6p ad=7.6p  ps=62.1u pd=41.5u
XMt3  x3  ib vss vss sg13_lv_nmos w=80u  l=0.5u ng=8  as=18.2p ad=15.2p ps=104u  pd=83u
XMt4  x4  ib vss vss sg13_lv_nmos w=160u l=0.5u ng=16 as=33.4p ad=30.4p ps=187u  pd=166u
XMs0  tl  tail0 x0 vss sg13_lv_nmos w=2u   l=0.13u ng=1  as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMs1  tl  tail1 x1 vss sg13_lv_nmos w=4u   l=0.13u ng=2  as=1.36p ad=0.76p ps=9.36u pd=4.76u
XMs2  tl  tail2 x2 vss sg13_lv_nmos w=8u   l=0.13u ng=2  as=2.72p ad=1.52p ps=17.4u pd=8.76u
XMs3  tl  tail3 x3 vss sg13_lv_nmos w=16u  l=0.13u ng=4  as=4.24p ad=3.04p ps=26.1u pd=17.5u
XMs4  tl  tail4 x4 vss sg13_lv_nmos w=32u  l=0.13u ng=8  as=7.28p ad=6.08p ps=43.6u pd=35u

* varactor
* inversion-mode NMOS, gate on the tank, channel on vctrl: a higher vctrl
* lowers Vgs and the capacitance, so the frequency rises with vctrl
XMv1  vctrl outp vctrl vss sg13_lv_nmos w=2u l=0.5u ng=2 rfmode=1 as=0.68p ad=0.38p ps=5.36u pd=2.76u
XMv2  vctrl outn vctrl vss sg13_lv_nmos w=2u l=0.5u ng=2 rfmode=1 as=0.68p ad=0.38p ps=5.36u pd=2.76u

* fixed tank capacitance
* 105 fF across the tank (210 fF a side) places the bank's range on
* 5.75 to 6.9 GHz with the sampler, dividers and detector loading it
XCp   outp outn cap_cmim w=8.37u l=8.37u

* band bank
* binary cmim pairs across the tank, unit 4.65 fF (1.76 um square); each
* switch has 3 um a unit. The switch nodes are pulled to 0 through 20 kohm
* when the bit is on and to vdd when it is off, to cut the junctions'
* capacitance.
XCa0  outp a0 cap_cmim w=1.76u l=1.76u
XCb0  outn b0 cap_cmim w=1.76u l=1.76u
XMb0  a0 band0 b0 vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XRa0  a0 k0 vss rppd w=0.5u l=38.5u b=0
XRb0  b0 k0 vss rppd w=0.5u l=38.5u b=0
XMk0n k0 band0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMk0p k0 band0 vdd vdd sg13_lv_pmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

XCa1  outp a1 cap_cmim w=1.76u l=3.52u
XCb1  outn b1 cap_cmim w=1.76u l=3.52u
XMb1  a1 band1 b1 vss sg13_lv_nmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.4u pd=6.76u
XRa1  a1 k1 vss rppd w=0.5u l=38.5u b=0
XRb1  b1 k1 vss rppd w=0.5u l=38.5u b=0
XMk1n k1 band1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMk1p k1 band1 vdd vdd sg13_lv_pmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

XCa2  outp a2 cap_cmim w=1.76u l=7.05u
XCb2  outn b2 cap_cmim w=1.76u l=7.05u
XMb2  a2 band2 b2 vss sg13_lv_nmos w=12u l=0.13u ng=4 as=3.18p ad=2.28p ps=20.1u pd=13.5u
XRa2  a2 k2 vss rppd w=0.5u l=38.5u b=0
XRb2  b2 k2 vss rppd w=0.5u l=38.5u b=0
XMk2n k2 band2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMk2p k2 band2 vdd vdd sg13_lv_pmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

XCa3  outp a3 cap_cmim w=3.52u l=7.05u
XCb3  outn b3 cap_cmim w=3.52u l=7.05u
XMb3  a3 band3 b3 vss sg13_lv_nmos w=24u l=0.13u ng=8 as=5.46p ad=4.56p ps=33.6u pd=27u
XRa3  a3 k3 vss rppd w=0.5u l=38.5u b=0
XRb3  b3 k3 vss rppd w=0.5u l=38.5u b=0
XMk3n k3 band3 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMk3p k3 band3 vdd vdd sg13_lv_pmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

XCa4  outp a4 cap_cmim w=3.52u l=14.09u
XCb4  outn b4 cap_cmim w=3.52u l=14.09u
XMb4  a4 band4 b4 vss sg13_lv_nmos w=48u l=0.13u ng=16 as=10p ad=9.12p ps=60.7u pd=54.1u
XRa4  a4 k4 vss rppd w=0.5u l=38.5u b=0
XRb4  b4 k4 vss rppd w=0.5u l=38.5u b=0
XMk4n k4 band4 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMk4p k4 band4 vdd vdd sg13_lv_pmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

XCa5  outp a5 cap_cmim w=3.52u l=28.18u
XCb5  outn b5 cap_cmim w=3.52u l=28.18u
XMb5  a5 band5 b5 vss sg13_lv_nmos w=96u l=0.13u ng=32 as=19.1p ad=18.2p ps=115u pd=108u
XRa5  a5 k5 vss rppd w=0.5u l=38.5u b=0
XRb5  b5 k5 vss rppd w=0.5u l=38.5u b=0
XMk5n k5 band5 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMk5p k5 band5 vdd vdd sg13_lv_pmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* wire loads
Cw_outp outp vss {cw_vco_tank}
Cw_outn outn vss {cw_vco_tank}
Cw_tl   tl   vss {cw_vco_tail}
.ends vco
