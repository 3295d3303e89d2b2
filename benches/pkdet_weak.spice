* ----------------------------------------------------------------------------
* pkdet.spice  tank amplitude detector with clocked comparison to lvl
* ----------------------------------------------------------------------------
* Design-time candidate, not in the design: followers in weak inversion and
* a preamplifier, 5.91 mV rms of trip over 20 mismatch samples at tt (pkdet
* bench, design-time). Its trip rises at cold: at tt, -40 C the tail search
* ended on code 19 against 13 at 27 C, and at ss, 1.14 V, -40 C no code up
* to 31 tripped it (osc bench, sign-off run of the integrated branch, commit
* 7f7fd8c), so circuits/pkdet.spice stays the strong-inversion detector.
* cmp goes high on a rising clk when the tank amplitude is above target.
* The tank is AC-coupled onto two followers biased at lvl; a replica with its
* gate at vdd sits at the level the followers reach when the peak a side is
* 0.18 V for lvl = 0.957 vdd (pk - ref moves by 0.50 of a change in the
* tank's swing there). Two resistor-loaded pairs amplify pk - ref about 29
* times before the comparator, so that cmp's own offset (about 15 mV rms)
* comes to 0.5 mV there. The trip's spread over mismatch is then set by the
* followers, whose gate area the tank's load caps (doc/notes/
* pkdet-follower-mismatch.md). From rest, cmp decides within two clk
* periods, not one (doc/notes/pkdet-settling.md). Needs cmp.spice.

.subckt pkdet outp outn clk lvl cmp vdd vss

* tank coupling, 20 fF; with the follower gate about 5 fF on each tank side
XC1  outp  gp    cap_cmim w=3.65u l=3.65u
XC2  outn  gn    cap_cmim w=3.65u l=3.65u

* follower bias from lvl, 20 kohm, corner far below 6.4 GHz
* rhigh, 3.7 um2: the 38 um of rppd it replaces put about 3 fF of body on
* the gate and cost a tenth of the followers' swing and 1.2 fF of tank load.
XR1  lvl   gp    vss  rhigh w=0.5u l=7.4u b=0
XR2  lvl   gn    vss  rhigh w=0.5u l=7.4u b=0
XC3  lvl   vss   cap_cmim w=8u l=8u

* full-wave peak followers
* 0.9 um2 each, the most that the tank's load allows (8.57 fF a side with
* the wire at tt, against 8.76 fF before); 2.4 uA each keeps them in weak
* inversion at rest, where a gate costs the least load for its area.
XM1  vdd   gp    pk    vss  sg13_lv_nmos w=3u l=0.3u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XM2  vdd   gn    pk    vss  sg13_lv_nmos w=3u l=0.3u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u

* replica: no load limit, so 19 um2 for 0.9 mV rms; w/l 3.3 at 6.7 uA
* against the followers' 10 at 2.4 uA each sets the trip at 0.18 V
XM3  vdd   vdd   ref   vss  sg13_lv_nmos w=8u l=2.4u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u

* follower loads, 4.9 and 6.7 uA; the first pair's gates are the hold caps
* (a falling amplitude lets pk slew down at 4.9 uA over their gates)
XR3  pk    vss   vss  rppd w=0.5u l=300u b=0
XR4  ref   vss   vss  rppd w=0.5u l=235u b=0

* first pair: 36 um2 a side for 0.65 mV rms at its input; larger gates
* slow pk, whose followers charge it at 2.4 uA (doc/notes/pkdet-settling.md).
* About 13 uA a side from 21 kohm at its tail into 30 kohm, a gain of about
* 6.
XM5  a1n   pk    t1    vss  sg13_lv_nmos w=24u l=1.5u ng=1 as=8.16p ad=8.16p ps=48.68u pd=48.68u
XM6  a1p   ref   t1    vss  sg13_lv_nmos w=24u l=1.5u ng=1 as=8.16p ad=8.16p ps=48.68u pd=48.68u
XR5  t1    vss   vss  rppd w=0.5u l=40u b=0
XR6  vdd   a1n   vss  rppd w=0.5u l=57u b=0
XR7  vdd   a1p   vss  rppd w=0.5u l=57u b=0

* second pair: 8 um2, its 2 mV rms divided by the first's gain; about
* 7 uA a side from 35 kohm at its tail into 52 kohm, a gain of about 5
XM7  a2n   a1n   t2    vss  sg13_lv_nmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XM8  a2p   a1p   t2    vss  sg13_lv_nmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XR8  t2    vss   vss  rppd w=0.5u l=67u b=0
XR9  vdd   a2n   vss  rppd w=0.5u l=100u b=0
XR10 vdd   a2p   vss  rppd w=0.5u l=100u b=0

* clocked comparison: a2n rises with pk
Xcmp a2n   a2p   clk   cmp  vdd  vss  cmp

* wire loads
Cw_outp outp vss {cw_pkdet_in}
Cw_outn outn vss {cw_pkdet_in}
Cw_lvl  lvl  vss {cw_pkdet_lvl}

.ends pkdet
