* ----------------------------------------------------------------------------
* tankreg.spice  centre-tap supply of the oscillator's coil
* ----------------------------------------------------------------------------
* vct = 0.72 vdd (0.864 V at tt) from a PMOS pass device under a one-stage
* error amplifier. The reference is a ratio of vdd, so it does not move with
* the tail code, and pkdet's level (a ratio of vdd as well) tracks it. It
* stays on while the oscillator is in standby, so the tap never starts from
* vdd (design review, P1 and P2): en is the IP's power-up, not the
* oscillator's standby line. ib is 20 uA in (from bias).

.subckt tankreg vct en ib vdd vss

* enable
XMie  enb en   vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMip  enb en   vdd vdd sg13_lv_pmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* reference 0.72 vdd: 240 kohm, 5 uA; 1.2 pF and the 67 kohm above it put
* the divider's pole near 2 MHz, under the loop's crossover. 0.72 rather than
* 0.75: at fast the class-C core's gate-to-drain peak is vct + (1 + 1.38) A
* - gc, 1.575 V at 0.425 V a side on 0.75 vdd (classc.sp, design-time)
XMrs  rt   enb  vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XRr1  rt   vref vss rppd w=0.5u l=129u b=0
XRr2  vref vss  vss rppd w=0.5u l=332u b=0
XCr   vref vss  cap_cmim w=28u l=28u

* error amplifier: NMOS pair at 0.9 V inputs, PMOS mirror load, 20 uA tail
* from ib (1:1). vct on the diode side, vref on pg's side: vct above vref
* raises pg and closes the pass device. L = 0.5 um for matching (an offset
* moves vct, not the tank's amplitude)
XMd   ib   ib   vss vss sg13_lv_nmos w=2u  l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMoff ib   enb  vss vss sg13_lv_nmos w=1u  l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMt   et   ib   vss vss sg13_lv_nmos w=2u  l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMa   ea   vct  et  vss sg13_lv_nmos w=8u  l=0.5u ng=2 as=1.52p ad=1.52p ps=9.52u pd=9.52u
XMb   pg   vref et  vss sg13_lv_nmos w=8u  l=0.5u ng=2 as=1.52p ad=1.52p ps=9.52u pd=9.52u
XMla  ea   ea   vdd vdd sg13_lv_pmos w=4u  l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMlb  pg   ea   vdd vdd sg13_lv_pmos w=4u  l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* off: pg to vdd, the pass device shut
XMpo  pg   en   vdd vdd sg13_lv_pmos w=1u  l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* pass device: 320 um for 3 mA at slow (1.14 V, 0.285 V across it) with pg
* no lower than the amplifier's floor, about 0.5 V
XMp   vct  pg   vdd vdd sg13_lv_pmos w=320u l=0.13u ng=64 as=54.4p ad=54.4p ps=342u pd=342u

* compensation: Miller from vct to pg splits the poles, the amplifier's
* output dominant; 10 pF at the tap holds it through the tank's 2f pulses
* (about 1 mA at 12.8 GHz: 1.2 ohm) and a tail code step
XCc   vct  pg   cap_cmim w=26u l=26u
XCd   vct  vss  cap_cmim w=82u l=82u
* bleed: 30 uA keeps the pass device in control with the tail off
XRb   vct  vss  vss rppd w=0.5u l=58u b=0
.ends tankreg
