* ----------------------------------------------------------------------------
* wincmp.spice  clocked window comparator on the held sampler error
* ----------------------------------------------------------------------------
* settled is high when |vsp - vsn| < vdd/70 (17 mV at 1.2 V), decided on each
* rising clk. Clocked by pgate, so it decides on the held sample, after the
* hold and before eq. PMOS inputs for the hold caps' 0.30-0.34 V common mode.
* Threshold spread: about 11 mV one sigma from device mismatch (tt).

* one side of the window: q goes high when (ap - an) > (rp - rn)
.subckt wincmp_side ap an rp rn clkb q vdd vss

* clocked tail and four-input PMOS pair
* Small inputs, 1.6 fF each, for the 20 fF hold caps; l=0.3u for matching.
XM1  tail  clkb  vdd   vdd  sg13_lv_pmos w=2u   l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM2  dx    an    tail  vdd  sg13_lv_pmos w=0.6u l=0.3u  ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XM3  dx    rp    tail  vdd  sg13_lv_pmos w=0.6u l=0.3u  ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XM4  dy    ap    tail  vdd  sg13_lv_pmos w=0.6u l=0.3u  ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XM5  dy    rn    tail  vdd  sg13_lv_pmos w=0.6u l=0.3u  ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u

* regenerative pair
XM6  ox    oy    dx    vdd  sg13_lv_pmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM7  oy    ox    dy    vdd  sg13_lv_pmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM8  ox    oy    vss   vss  sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XM9  oy    ox    vss   vss  sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* reset to vss between evaluation pulses
XM10 ox    clkb  vss   vss  sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XM11 oy    clkb  vss   vss  sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XM12 dx    clkb  vss   vss  sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XM13 dy    clkb  vss   vss  sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* output inverters, equal loads on ox and oy
XM14 zx    ox    vdd   vdd  sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XM15 zx    ox    vss   vss  sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XM16 zy    oy    vdd   vdd  sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XM17 zy    oy    vss   vss  sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* NAND set-reset latch, holds while zx and zy are both high
XM18 q     zx    vdd   vdd  sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XM19 q     qb    vdd   vdd  sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XM20 q     zx    sq    vss  sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XM21 sq    qb    vss   vss  sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XM22 qb    zy    vdd   vdd  sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XM23 qb    q     vdd   vdd  sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XM24 qb    zy    sqb   vss  sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XM25 sqb   q     vss   vss  sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

.ends wincmp_side


.subckt wincmp vsp vsn clk settled vdd vss

* threshold divider, 120 kohm
* rn = 0.260 vdd, rp = 0.274 vdd: vdd/70 apart, centred on the hold caps'
* common mode, so both input pairs of a side run at the same gm. The
* latches add 2 to 4 mV a side: the window reads 18 to 22 mV.
XR1  vdd   vrp   vss  rppd w=0.5u l=169.5u b=0                   ; 87 k
XR2  vrp   vrn   vss  rppd w=0.5u l=3.1u   b=0                   ; 1.7 k, the window
XR3  vrn   vss   vss  rppd w=0.5u l=60.5u  b=0                   ; 31 k

* reference decoupling, holds the kick of the reference gates
XC1  vrp   vss   cap_cmim w=15u l=15u
XC2  vrn   vss   cap_cmim w=15u l=15u

* evaluation pulse after each rising clk
* The latches evaluate only for the delay of three slow inverters (about
* 1.2 ns), so both kicks on the hold caps are common mode and fall inside
* the pump window, well before eq.
XM1  d1    clk   vdd   vdd  sg13_lv_pmos w=0.3u l=1u    ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XM2  d1    clk   vss   vss  sg13_lv_nmos w=0.3u l=1u    ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XM3  d2    d1    vdd   vdd  sg13_lv_pmos w=0.3u l=1u    ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XM4  d2    d1    vss   vss  sg13_lv_nmos w=0.3u l=1u    ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XM5  d3    d2    vdd   vdd  sg13_lv_pmos w=0.3u l=1u    ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XM6  d3    d2    vss   vss  sg13_lv_nmos w=0.3u l=1u    ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XM7  clkb  clk   vdd   vdd  sg13_lv_pmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM8  clkb  d3    vdd   vdd  sg13_lv_pmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM9  clkb  clk   sc    vss  sg13_lv_nmos w=2u   l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM10 sc    d3    vss   vss  sg13_lv_nmos w=2u   l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* the two sides of the window
Xhigh vsp  vsn   vrp   vrn  clkb  above  vdd  vss  wincmp_side
Xlow  vsn  vsp   vrp   vrn  clkb  below  vdd  vss  wincmp_side

* settled = neither above nor below
XM11 ns    above vdd   vdd  sg13_lv_pmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM12 settled below ns  vdd  sg13_lv_pmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM13 settled above vss vss  sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XM14 settled below vss vss  sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* wire loads
Cw_vsp vsp vss   {cw_wincmp_in}
Cw_vsn vsn vss   {cw_wincmp_in}

.ends wincmp
