* ----------------------------------------------------------------------------
* pump.spice  steered transconductor and helper currents
* ----------------------------------------------------------------------------
* Design-time candidate, not in the design: the steered pump with held gates
* and a dump follower (doc/notes/pump-hold-dc-path.md, pump-kd-spread.md).
* With it and the calibrated tail codes the settling run at tt took 1037 ns
* (sign-off run of the integrated branch, commit 7f7fd8c), over the 1000 ns
* row, and at slow 1067 ns on the earlier tail DAC (design-time loop bench),
* so circuits/pump.spice stays the unsteered pump. It needs the sampler's
* dummy replicas of its hold switch: benches/sampler_steered.spice.
* out = Gm (vsp - vsn) while pgate is high, with Gm = 2 / (2/gm + Rdeg),
* about 29 uS, set by the degeneration resistor so that Gm R1 tracks the
* filter's rppd. The transconductor is biased throughout: its output x is
* steered onto out during pgate (with en and neither helper) and otherwise
* into dump, a node that a unity follower holds at out. So the tank's swing
* while the sampler tracks, and the steering itself, move no charge onto
* vctrl: x sits at vctrl's level in both positions, and the mirrors never
* start from cold. up and dn add 10 uA through the same gate, so with no
* reference edges there is no current at all. While up or dn is high the
* transconductor is steered into dump: the sampler, which sees a tank that
* the helper's kick across R1 has pulled away, no longer pumps against the
* helper, so a helper pulse moves C1 by its own charge alone.
.subckt pump vsp vsn pgate up dn en ib out vdd vss

* gate: helpers on while pgate and en, the transconductor steered onto out
* while pgate, en and neither helper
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
* pgt = not (pgate and en and hb), low while x goes onto out; the stack of three NMOS is half as wide again as pgb's two, so its
* fall keeps near pgb's timing, and the helpers' edges near the steering's
XMt3  pgt pgate vdd vdd sg13_lv_pmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMt4  pgt en    vdd vdd sg13_lv_pmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMt5  pgt hb    vdd vdd sg13_lv_pmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMt6  pgt pgate n6  vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMt7  n6  en    n7  vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMt8  n7  hb    vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
* make-before-break steering from pgt and its copies n1..n3, one inverter
* apart: so = nand(pgt, n2) puts x onto out from pgt's fall until two
* stages after its rise; sd = nand(n1, n3) puts x into dump from one stage
* after pgt's rise until three stages after its fall. At each edge x is held
* by the side that stays on, so the other side's gate edges, which come one
* inverter apart, cannot swing x, and what they couple cancels over a period.
XMn1n n1  pgt vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMn1p n1  pgt vdd vdd sg13_lv_pmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMn2n n2  n1  vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMn2p n2  n1  vdd vdd sg13_lv_pmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMn3n n3  n2  vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMn3p n3  n2  vdd vdd sg13_lv_pmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMo1  so  pgt vdd vdd sg13_lv_pmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMo2  so  n2  vdd vdd sg13_lv_pmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMo3  so  pgt no  vss sg13_lv_nmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMo4  no  n2  vss vss sg13_lv_nmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMo5  sob so  vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMo6  sob so  vdd vdd sg13_lv_pmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMd5  sd  n1  vdd vdd sg13_lv_pmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMd6  sd  n3  vdd vdd sg13_lv_pmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMd7  sd  n1  nd  vss sg13_lv_nmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMd8  nd  n3  vss vss sg13_lv_nmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMd9  sdb sd  vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMd10 sdb sd  vdd vdd sg13_lv_pmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* so and sd reach the NMOS gates through always-on transmission gates as
* slow as the inverters that give sob and sdb, so each pair of gates
* crosses together and their edges cancel on x
XMo7  son vdd so  vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u
XMo8  son vss so  vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.2p ad=0.2p ps=1.88u pd=1.88u
XMd11 sdn vdd sd  vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u
XMd12 sdn vss sd  vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.2p ad=0.2p ps=1.88u pd=1.88u

* bias
* ib (20 uA) sets both rails' references: 10 uA into the PMOS diode
XMb1  ib  ib  vss vss sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMb2  bp  ib  vss vss sg13_lv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMb3  bp  bp  vdd vdd sg13_lv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* tail sources, 5 uA a side, always on: the pair never floats, so the
* tank's swing while the sampler tracks only modulates currents that go
* into dump. Wide (8 um by 1 um, about 0.14 V of overdrive) on a diode of
* their own: with the gates at 0.36 V at the slow corner (1.14 V) the
* sources sit some 0.23 V below vdd, under the 0.29 V overdrive that 2 um by
* 1 um devices on bp had.
XMb5  bt  ib  vss vss sg13_lv_nmos w=1u  l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMb6  bt  bt  vdd vdd sg13_lv_pmos w=16u l=1u ng=4 as=4.08p ad=3.2p ps=22.04u pd=17.28u
XMt1  s1  bt  vdd vdd sg13_lv_pmos w=8u  l=1u ng=2 as=1.52p ad=1.36p ps=10.76u pd=8.68u
XMt2  s2  bt  vdd vdd sg13_lv_pmos w=8u  l=1u ng=2 as=1.52p ad=1.36p ps=10.76u pd=8.68u

* held gates
* The pair's gates g1, g2 meet vsp, vsn only while pg (pgate and en), when
* the sampler holds; while it tracks they keep the last sample, so the tank
* never reaches the pair. At lock the new sample equals the held one, so
* closing the switch moves no charge onto the hold capacitors just as wincmp
* decides. 0.3 um: a few kohm charges the gate in some 20 ps; opening, it
* leaves about 0.3 fC of channel charge and edge coupling on each gate,
* which the dummies below take back.
XMk1  g1  pg  vsp vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u
XMk2  g2  pg  vsn vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u
* half-size dummies on the gates, driven by pgd = not pg, which rises after
* pg falls: they take back the half of the switches' channel charge and
* edge coupling that the opening switches leave on the gates, so the held
* level is the sampled one and the next window starts without a step
XMpd1 pgd pg  vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMpd2 pgd pg  vdd vdd sg13_lv_pmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMk5  g1  pgd g1  vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.05p ad=0.05p ps=0.97u pd=0.97u
XMk6  g2  pgd g2  vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.05p ad=0.05p ps=0.97u pd=0.97u
* DC path of the held gates: a weak sink to rn (0.2 to 0.24 V)
* XMk3, XMk4 copy the diode XMr2, fed by a 0.15 um by 20 um PMOS on bp, at
* 1:53. With a gate at 0.32 V each sinks 5.4 nA at tt, 1.7 at slow and 27 at
* fast, common to both sides, over the 2.8 ns that the gate holds; at DC it
* gives the gates a level, rn, with 0.12 to 0.59 uS, where the off switch
* alone leaves femtoamperes (the oscillator decks' operating points, with
* pgate low, need it; op, gate forced, schematic).
XMr1  vb  bp  vdd vdd sg13_lv_pmos w=0.15u l=20u ng=1 as=0.05p ad=0.05p ps=0.97u pd=0.97u
XMr2  vb  vb  rn  vss sg13_lv_nmos w=2u    l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMk3  g1  vb  rn  vss sg13_lv_nmos w=0.15u l=2u   ng=1 as=0.05p ad=0.05p ps=0.97u pd=0.97u
XMk4  g2  vb  rn  vss sg13_lv_nmos w=0.15u l=2u   ng=1 as=0.05p ad=0.05p ps=0.97u pd=0.97u

* input pair
* small PMOS, so the hold capacitors see only about 5 fF more while the
* switches are closed; the input sits near 0.3 V after the sampler's
* charge injection. The output now flows for pgate's width alone (2.25 ns
* at tt), not for the 3.35 ns that the switched tails' memory gave, so Gm
* rises to about 29 uS to keep Gm times the on-time, the charge per volt
* per period on which the loop's bandwidth rests: 2/gm (about 42 kohm)
* plus Rdeg (27.4 kohm)
XM1   o1  g1  s1 vdd sg13_lv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM2   o2  g2  s2 vdd sg13_lv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XRdeg s1  s2  vss  rppd w=0.5u l=52.5u b=0

* mirror load: wide-swing cascodes
* Each mirror's reference and output devices sit at the same drain voltage,
* Rcas times 5 uA (0.2 V), held by cascodes on fixed gates. Without them
* the output devices' drains follow vctrl and the references' do not, and
* channel-length modulation gave 0.4 uA of offset across the lock range.
* The references stay diodes at their gates, so o1, o2 and p6 (and the input
* pair's headroom) are as before. The PMOS mirror is 2 um by 0.5 um, not
* 4 um by 1 um: the hold nodes' common mode climbs as each window opens, both
* sides' current dips while the pair's sources follow, and p6 must follow
* within the window (about 0.4 ns; 1.9 ns left 0.23 fC a period at slow).
XM3c  o1  vcn z3  vss sg13_lv_nmos w=1u l=0.3u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM3   z3  o1  vss vss sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM4   z4  o1  vss vss sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM4c  x   vcn z4  vss sg13_lv_nmos w=1u l=0.3u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM5c  o2  vcn z5  vss sg13_lv_nmos w=1u l=0.3u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM5   z5  o2  vss vss sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM6   z6  o2  vss vss sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM6c  p6  vcn z6  vss sg13_lv_nmos w=1u l=0.3u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM7c  p6  vcp z7  vdd sg13_lv_pmos w=2u l=0.3u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM7   z7  p6  vdd vdd sg13_lv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM8   z8  p6  vdd vdd sg13_lv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM8c  x   vcp z8  vdd sg13_lv_pmos w=2u l=0.3u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* cascode gates, always on
* A cascode's replica on Rcas: its gate sits one Vgs above Rcas times 5 uA,
* with the same body effect, so the mirror devices' drains sit at that drop.
XMn1  vcn bp  vdd vdd sg13_lv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMn2  vcn vcn rn  vss sg13_lv_nmos w=1u l=0.3u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XRn   rn  vss vss rppd w=0.5u l=77u b=0
XRp   vdd rp  vss rppd w=0.5u l=77u b=0
XMp2  vcp vcp rp  vdd sg13_lv_pmos w=2u l=0.3u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMp1  vcp ib  vss vss sg13_lv_nmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* steering: x onto out while so, into dump while sd
* Transmission gates, as out and dump run over the control window. NMOS
* and PMOS of each are the same size, so near vmid their channel charges
* (about 20 aC each) cancel, and their gate edges couple equal and opposite
* charge; 1 um keeps x within a few mV of dump at the slow corner, where
* both devices are weakest at mid rail, with the cascodes' current near lock.
XSo1  x   son out vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSo2  x   sob out vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSd1  x   sdn dump vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSd2  x   sdb dump vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* dump follower: dump = out
* A five-transistor amplifier with its output on its inverting input, 20 uA
* from ib. NMOS inputs, wide and long (16 um by 2 um) for matching and for
* a small pull of the diode side's drain on the offset, as vctrl sits at
* vmid +- 0.1 V in lock. dump - out from 0.5 to 0.7 V: +4.4 to -3.5 mV at
* tt, +1.5 to -10.4 mV at slow, +6.8 to -1.0 mV at fast (op, transconductor
* into dump at zero input); within 20 mV from 0.3 to 0.85 V at tt. 150 fF on
* dump holds it through the steering edges and keeps the loop's unity gain
* below the mirror's pole.
XMf1  fa  out  tf  vss sg13_lv_nmos w=16u l=2u  ng=4 as=3.4p ad=2.72p ps=19.4u pd=16.08u
XMf2  dump dump tf vss sg13_lv_nmos w=16u l=2u  ng=4 as=3.4p ad=2.72p ps=19.4u pd=16.08u
XMf3  fa  fa   vdd vdd sg13_lv_pmos w=8u l=2u   ng=2 as=1.52p ad=1.36p ps=10.76u pd=8.68u
XMf4  dump fa  vdd vdd sg13_lv_pmos w=8u l=2u   ng=2 as=1.52p ad=1.36p ps=10.76u pd=8.68u
XMf5  tf  ib   vss vss sg13_lv_nmos w=2u l=1u   ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XCf   dump vss cap_cmim w=10u l=10u

* helper up: 10 uA from vdd while up and pgate
* 10 uA at 45 % duty slews 18.4 pF by 0.1 V (7 MHz at 70 MHz/V) in 0.41 us
XMu1  u1  bp  vdd vdd sg13_lv_pmos w=4u l=1u    ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMu2  u2  upb u1  vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMu3  out pgb u2  vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* helper down: 10 uA to vss while dn and pgate
XMd1  d1  ib  vss vss sg13_lv_nmos w=1u l=1u    ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMd2  d2  dn  d1  vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMd3  out pg  d2  vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* wire loads
Cw_out  out vss {cw_pump_out}
Cw_ib   ib  vss {cw_pump_ib}
.ends pump
