* ----------------------------------------------------------------------------
* pkdet.spice  tank amplitude detector with clocked comparison to lvl
* ----------------------------------------------------------------------------
* cmp goes high on a rising clk when the tank amplitude is above target.
* The tank is AC-coupled onto two followers biased at lvl; a replica with its
* gate at vdd sits at the level the followers reach when the peak a side is
* 0.18 V for lvl = 0.957 vdd (the followers pass 0.45 of a change in the
* tank's swing). Two resistor-loaded pairs in weak inversion amplify
* pk - ref about 40 times before the comparator, so that cmp's own offset
* (about 15 mV rms) and the second pair's fall well under the followers'.
* Needs cmp.spice.

.subckt pkdet outp outn clk lvl cmp vdd vss

* tank coupling, 20 fF; with the follower gate about 5 fF on each tank side
XC1  outp  gp    cap_cmim w=3.65u l=3.65u
XC2  outn  gn    cap_cmim w=3.65u l=3.65u

* follower bias from lvl, corner far below 6.4 GHz
XR1  lvl   gp    vss  rppd w=0.5u l=38u b=0
XR2  lvl   gn    vss  rppd w=0.5u l=38u b=0
XC3  lvl   vss   cap_cmim w=8u l=8u

* full-wave peak followers
* The largest that the tank's load allows (8.3 fF a side with the wire,
* against 8.7 fF before): 0.4 um2 each, l=0.2u rather than 0.13u for less
* threshold spread at the same gate area's load.
XM1  vdd   gp    pk    vss  sg13_lv_nmos w=2u l=0.2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM2  vdd   gn    pk    vss  sg13_lv_nmos w=2u l=0.2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* replica: no load limit, so 14 um2 for about 1 mV rms; its lower w/l and
* 15 uA against the followers' 11 uA set the trip at 0.18 V
XM3  vdd   vdd   ref   vss  sg13_lv_nmos w=6u l=2.4u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u

* follower loads, 11 and 15 uA; the preamp's gates are the hold caps
XR3  pk    vss   vss  rppd w=0.5u l=120u b=0
XR4  ref   vss   vss  rppd w=0.5u l=95u b=0

* first pair: 64 um2 a side for 0.5 mV rms at its input; 5 uA a side in
* weak inversion and 0.2 V across 35 kohm, a gain of about 7
XM5  a1n   pk    t1    vss  sg13_lv_nmos w=32u l=2u ng=1 as=10.9p ad=10.9p ps=64.68u pd=64.68u
XM6  a1p   ref   t1    vss  sg13_lv_nmos w=32u l=2u ng=1 as=10.9p ad=10.9p ps=64.68u pd=64.68u
XR5  t1    vss   vss  rppd w=0.5u l=77u b=0
XR6  vdd   a1n   vss  rppd w=0.5u l=135u b=0
XR7  vdd   a1p   vss  rppd w=0.5u l=135u b=0

* second pair: its offset is divided by the first's gain; about 3 uA a
* side, 0.3 V across 156 kohm, a gain of about 5
XM7  a2n   a1n   t2    vss  sg13_lv_nmos w=8u l=0.5u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XM8  a2p   a1p   t2    vss  sg13_lv_nmos w=8u l=0.5u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XR8  t2    vss   vss  rppd w=0.5u l=200u b=0
XR9  vdd   a2n   vss  rppd w=0.5u l=300u b=0
XR10 vdd   a2p   vss  rppd w=0.5u l=300u b=0

* clocked comparison: a2n rises with pk
Xcmp a2n   a2p   clk   cmp  vdd  vss  cmp

* wire loads
Cw_outp outp vss {cw_pkdet_in}
Cw_outn outn vss {cw_pkdet_in}
Cw_lvl  lvl  vss {cw_pkdet_lvl}

.ends pkdet
