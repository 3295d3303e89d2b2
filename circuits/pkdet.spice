* ----------------------------------------------------------------------------
* pkdet.spice  tank amplitude detector with clocked comparison to lvl
* ----------------------------------------------------------------------------
* cmp goes high on a rising clk when the tank amplitude is above target.
* The tank is AC-coupled onto two followers biased at lvl; a replica pair
* with its gates at vdd sits at the level the followers reach when the peak
* a side is about (vdd - lvl) / 0.29 (0.18 V for lvl = 0.957 vdd; the
* followers pass less of a small swing). Needs cmp.spice.

.subckt pkdet outp outn clk lvl cmp vdd vss

* tank coupling, 20 fF; with the follower gate about 5 fF on each tank side
XC1  outp  gp    cap_cmim w=3.65u l=3.65u
XC2  outn  gn    cap_cmim w=3.65u l=3.65u

* follower bias from lvl, corner far below 6.4 GHz
XR1  lvl   gp    vss  rppd w=0.5u l=38u b=0
XR2  lvl   gn    vss  rppd w=0.5u l=38u b=0
XC3  lvl   vss   cap_cmim w=8u l=8u

* full-wave peak followers and their replica
* Wide for a high peak-to-average efficiency at 15 uA; the coupling divides
* the swing by 0.77 and the followers pass about 0.55 of the rest.
XM1  vdd   gp    pk    vss  sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XM2  vdd   gn    pk    vss  sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XM3  vdd   vdd   ref   vss  sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XM4  vdd   vdd   ref   vss  sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u

* follower loads, 15 uA each; 8 ns decay with the hold caps
XR3  pk    vss   vss  rppd w=0.5u l=76u b=0
XR4  ref   vss   vss  rppd w=0.5u l=76u b=0

* hold caps, 6 mV ripple between peaks and little comparator kick
XC4  pk    vss   cap_cmim w=11.5u l=11.5u
XC5  ref   vss   cap_cmim w=11.5u l=11.5u

* clocked comparison
Xcmp pk    ref   clk   cmp  vdd  vss  cmp

* wire loads
Cw_outp outp vss {cw_pkdet_in}
Cw_outn outn vss {cw_pkdet_in}
Cw_lvl  lvl  vss {cw_pkdet_lvl}

.ends pkdet
