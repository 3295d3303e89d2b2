* ----------------------------------------------------------------------------
* pump.spice  gated transconductor and helper currents
* ----------------------------------------------------------------------------
* out = Gm (vsp - vsn) while pgate is high, with Gm = 2 / (2/gm + Rdeg),
* about 20 uS, set by the degeneration resistor so that Gm R1 tracks the
* filter's rppd. up and dn add 7 uA through the same gate, so with no
* reference edges there is no current at all. While up or dn is high the
* transconductor's tails stay off: the sampler, which sees a tank that the
* helper's kick across R1 has pulled away, no longer pumps against the
* helper, so a helper pulse moves C1 by its own charge alone.

.subckt pump vsp vsn pgate up dn en ib out vdd vss

* gate: helpers on while pgate and en, the transconductor while pgate, en
* and neither helper
XMg1  pgb pgate vdd vdd sg13_lv_pmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMg2  pgb en    vdd vdd sg13_lv_pmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMg3  pgb pgate g3  vss sg13_lv_nmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMg4  g3  en    vss vss sg13_lv_nmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMg5  pg  pgb   vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMg6  pg  pgb   vdd vdd sg13_lv_pmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMub  upb up    vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMup  upb up    vdd vdd sg13_lv_pmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* hb = not (up or dn): series PMOS twice as wide
XMh1  h1  up    vdd vdd sg13_lv_pmos w=2u   l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMh2  hb  dn    h1  vdd sg13_lv_pmos w=2u   l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMh3  hb  up    vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMh4  hb  dn    vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* pgt = not (pgate and en and hb), the tails' gate: the stack of three NMOS
* is half as wide again as pgb's two, so its fall keeps near pgb's timing
XMt3  pgt pgate vdd vdd sg13_lv_pmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMt4  pgt en    vdd vdd sg13_lv_pmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMt5  pgt hb    vdd vdd sg13_lv_pmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMt6  pgt pgate n6  vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMt7  n6  en    n7  vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMt8  n7  hb    vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u

* bias
* ib (20 uA) sets both rails' references: 10 uA into the PMOS diode
XMb1  ib  ib  vss vss sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMb2  bp  ib  vss vss sg13_lv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMb3  bp  bp  vdd vdd sg13_lv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* tail sources, 5 uA a side, and their gate switches
XMt1  t1  bp  vdd vdd sg13_lv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMt2  t2  bp  vdd vdd sg13_lv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMs1  s1  pgt t1  vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMs2  s2  pgt t2  vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* input pair
* small PMOS, so the hold capacitors see only about 5 fF more; the input
* sits near 0.25 V after the sampler's charge injection. 2/gm (about
* 40 kohm) plus Rdeg (59 kohm) sets Gm near 20 uS, which holds K_d near
* 2.7 uA/rad at the calibrated amplitude (about 0.23 V a side)
XM1   o1  vsp s1 vdd sg13_lv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM2   o2  vsn s2 vdd sg13_lv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XRdeg s1  s2  vss  rppd w=0.5u l=113u b=0

* mirror load: wide-swing cascodes
* Each mirror's reference and output devices sit at the same drain voltage,
* Rcas times 5 uA (0.2 V), held by cascodes on fixed gates. Without them
* the output devices' drains follow vctrl and the references' do not, and
* channel-length modulation gave 0.4 uA of offset across the lock range.
* The references stay diodes at their gates, so o1, o2 and p6 (and the input
* pair's headroom and the mirrors' memory) are as before.
XM3c  o1  vcn z3  vss sg13_lv_nmos w=1u l=0.3u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM3   z3  o1  vss vss sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM4   z4  o1  vss vss sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM4c  out vcn z4  vss sg13_lv_nmos w=1u l=0.3u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM5c  o2  vcn z5  vss sg13_lv_nmos w=1u l=0.3u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM5   z5  o2  vss vss sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM6   z6  o2  vss vss sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM6c  p6  vcn z6  vss sg13_lv_nmos w=1u l=0.3u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM7c  p6  vcp z7  vdd sg13_lv_pmos w=2u l=0.3u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM7   z7  p6  vdd vdd sg13_lv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XM8   z8  p6  vdd vdd sg13_lv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XM8c  out vcp z8  vdd sg13_lv_pmos w=2u l=0.3u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* cascode gates, always on
* A cascode's replica on Rcas: its gate sits one Vgs above Rcas times 5 uA,
* with the same body effect, so the mirror devices' drains sit at that drop.
XMn1  vcn bp  vdd vdd sg13_lv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMn2  vcn vcn rn  vss sg13_lv_nmos w=1u l=0.3u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XRn   rn  vss vss rppd w=0.5u l=77u b=0
XRp   vdd rp  vss rppd w=0.5u l=77u b=0
XMp2  vcp vcp rp  vdd sg13_lv_pmos w=2u l=0.3u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMp1  vcp ib  vss vss sg13_lv_nmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* helper up: 6.9 uA from vdd while up and pgate
* 6.9 uA at 45 % duty slews 12.7 pF by 0.1 V (7 MHz at 70 MHz/V) in 0.41 us
XMu1  u1  bp  vdd vdd sg13_lv_pmos w=2.76u l=1u ng=1 as=0.94p ad=0.94p ps=6.2u pd=6.2u
XMu2  u2  upb u1  vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMu3  out pgb u2  vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* helper down: 6.9 uA to vss while dn and pgate
XMd1  d1  ib  vss vss sg13_lv_nmos w=0.69u l=1u ng=1 as=0.23p ad=0.23p ps=2.06u pd=2.06u
XMd2  d2  dn  d1  vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMd3  out pg  d2  vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* wire loads
Cw_out  out vss {cw_pump_out}
Cw_ib   ib  vss {cw_pump_ib}
.ends pump
