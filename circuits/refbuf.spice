* ----------------------------------------------------------------------------
* refbuf.spice  reference input comparator and sampler clock phases
* ----------------------------------------------------------------------------
* refin is AC-coupled onto sense and compared with level, a twin node biased
* 50 mV lower from the same divider, by a pair with cross-coupled loads that
* give about 30 mV of hysteresis. A held reference therefore rests high, 65 mV
* from the threshold that would move it: clk_s tracks, pgate keeps the pump off.
* Phases from ref_p and its delayed copies late_n / late_p:
*   clk_s  = ref_p . late_p            (falls with ref_p: the sampling edge)
*   clk_sb = ref_n + late_n            (complement of clk_s)
*   eq     = ref_p . late_n            (ends one stage before clk_s rises)
*   pgate  = ref_n . late_n . en       (starts a delay after clk_s falls)

.subckt refbuf refin en clk_s clk_sb eq pgate ref200 vdd vss

* enable
XMenn    disable en       vss      vss  sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMenp    disable en       vdd      vdd  sg13_lv_pmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* bias divider, 25 uA; offset = vdd * 2k / 48k = 50 mV
* On in standby too: the input coupling then stays biased, and the sampling
* edges come at their final timing from en. Switched off with en, it took
* 30 reference periods to the first edge and 0.9 us to settle within 2 ps (slow).
XMdiv    divider  vss     vdd      vdd  sg13_lv_pmos w=4u   l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XRtop    divider  bias_high vss         rppd         w=0.5u l=39.1u b=0   ; 20 k
XRoff    bias_high bias_low vss         rppd         w=0.5u l=3.66u b=0   ; 2 k, the offset
XRbot    bias_low vss      vss          rppd         w=0.5u l=50.9u b=0   ; 26 k, common mode 0.65 V

* input coupling, 0.66 of refin reaches sense: a restart from a held
* level then keeps the pair's gates below 1.6 V at the fast corner
XCin     refin    sense         cap_cmim     w=25.8u l=25.8u             ; 1.0 pF
XCsense  sense    vss           cap_cmim     w=18.2u l=18.2u             ; 0.5 pF
XRsense  sense    bias_high vss rppd         w=0.5u l=117.8u b=0         ; 60 k, 90 ns with 1.5 pF
Cw_sense sense    vss      {cw_refbuf_sense}

* reference twin of the input network, so supply noise stays common
XClevel  level    vss           cap_cmim     w=31.55u l=31.55u           ; 1.5 pF
XRlevel  level    bias_low vss  rppd          w=0.5u l=117.8u b=0         ; 60 k

* tail reference, 50 uA = (vdd - vgs) / 14 k, mirrored 1:4
XMbsw    bias_top disable vdd      vdd  sg13_lv_pmos w=4u   l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XRbias   bias_top tail_gate vss         rppd         w=0.5u l=27.3u b=0   ; 14 k
XMbref   tail_gate tail_gate vss   vss  sg13_lv_nmos w=4u   l=0.5u  ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
XMboff   tail_gate disable vss     vss  sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* first stage, 200 uA tail; cross pair 1.55 x the diodes: 30 mV hysteresis
XM0      tail     tail_gate vss    vss  sg13_lv_nmos w=16u  l=0.5u  ng=8 as=3.64p ad=3.04p ps=23.64u pd=19.04u
XM1      first_n  sense    tail    vss  sg13_lv_nmos w=6u   l=0.2u  ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u  ; l = 0.2u for matching
XM2      first_p  level    tail    vss  sg13_lv_nmos w=6u   l=0.2u  ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u
XM3      first_n  first_n  vdd     vdd  sg13_lv_pmos w=2u   l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM4      first_p  first_p  vdd     vdd  sg13_lv_pmos w=2u   l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM5      first_n  first_p  vdd     vdd  sg13_lv_pmos w=3.1u l=0.13u ng=2 as=1.054p ad=0.589p ps=7.56u pd=3.86u
XM6      first_p  first_n  vdd     vdd  sg13_lv_pmos w=3.1u l=0.13u ng=2 as=1.054p ad=0.589p ps=7.56u pd=3.86u

* latch outputs; equal gate loads on both keep the window centred
XMi1n    early_p  first_n  vss     vss  sg13_lv_nmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; trip near the
XMi1p    early_p  first_n  vdd     vdd  sg13_lv_pmos w=4u   l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u  ; latch crossing
XMi2n    ref_n    first_p  i_mid   vss  sg13_lv_nmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; nand with en:
XMi3n    i_mid    en       vss     vss  sg13_lv_nmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; ref low when off
XMi2p    ref_n    first_p  vdd     vdd  sg13_lv_pmos w=4u   l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
XMi3p    ref_n    en       vdd     vdd  sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* off state: both latch nodes high, so no diode conducts
XMoffn   first_n  en       vdd     vdd  sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMoffp   first_p  en       vdd     vdd  sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* phases take ref_n and ref_p from first_p alone, so their spacing does not
* depend on how fast the latch flips
XMpn     ref_p    ref_n    vss     vss  sg13_lv_nmos w=4u   l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
XMpp     ref_p    ref_n    vdd     vdd  sg13_lv_pmos w=4u   l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
Cw_ref_n ref_n    vss      {cw_refbuf_ref_n}
Cw_ref_p ref_p    vss      {cw_refbuf_ref_p}

* ref200 from first_n, off the sampling path
XMr1n    ref200_n early_p  vss     vss  sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMr1p    ref200_n early_p  vdd     vdd  sg13_lv_pmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMr2n    ref200   ref200_n vss     vss  sg13_lv_nmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMr2p    ref200   ref200_n vdd     vdd  sg13_lv_pmos w=2u   l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* delay line, four inverters at l = 0.16u, d about 200 ps
XMd1n    delay1   ref_p    vss     vss  sg13_lv_nmos w=0.5u l=0.16u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMd1p    delay1   ref_p    vdd     vdd  sg13_lv_pmos w=1u   l=0.16u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMd2n    delay2   delay1   vss     vss  sg13_lv_nmos w=0.5u l=0.16u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMd2p    delay2   delay1   vdd     vdd  sg13_lv_pmos w=1u   l=0.16u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMd3n    late_n   delay2   vss     vss  sg13_lv_nmos w=0.5u l=0.16u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMd3p    late_n   delay2   vdd     vdd  sg13_lv_pmos w=1u   l=0.16u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMd4n    late_p   late_n   vss     vss  sg13_lv_nmos w=0.5u l=0.16u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMd4p    late_p   late_n   vdd     vdd  sg13_lv_pmos w=1u   l=0.16u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* clk_s: nand and driver; its fall comes from ref_p through the wide pmos
XMs1n    clk_s_n  ref_p    s_mid   vss  sg13_lv_nmos w=2u   l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMs2n    s_mid    late_p   vss     vss  sg13_lv_nmos w=2u   l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMs1p    clk_s_n  ref_p    vdd     vdd  sg13_lv_pmos w=8u   l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
XMs2p    clk_s_n  late_p   vdd     vdd  sg13_lv_pmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMsn     clk_s    clk_s_n  vss     vss  sg13_lv_nmos w=12u  l=0.13u ng=4 as=3.18p ad=2.28p ps=20.12u pd=13.52u ; 25 fF in < 30 ps
XMsp     clk_s    clk_s_n  vdd     vdd  sg13_lv_pmos w=6u   l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u
Cw_clk_s clk_s    vss      {cw_refbuf_clk_s}

* clk_sb: nor and driver; its rise comes from ref_n through the wide nmos
XMb1n    clk_sb_n ref_n    vss     vss  sg13_lv_nmos w=1.8u l=0.13u ng=1 as=0.612p ad=0.612p ps=4.28u pd=4.28u
XMb2n    clk_sb_n late_n   vss     vss  sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMb1p    clk_sb_n ref_n    b_mid   vdd  sg13_lv_pmos w=2u   l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMb2p    b_mid    late_n   vdd     vdd  sg13_lv_pmos w=2u   l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMbn     clk_sb   clk_sb_n vss     vss  sg13_lv_nmos w=3u   l=0.13u ng=2 as=1.02p ad=0.57p ps=7.36u pd=3.76u
XMbp     clk_sb   clk_sb_n vdd     vdd  sg13_lv_pmos w=8u   l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
Cw_clk_sb clk_sb  vss      {cw_refbuf_clk_sb}

* eq: nand and inverter
XMe1n    eq_n     ref_p    e_mid   vss  sg13_lv_nmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMe2n    e_mid    late_n   vss     vss  sg13_lv_nmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMe1p    eq_n     ref_p    vdd     vdd  sg13_lv_pmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMe2p    eq_n     late_n   vdd     vdd  sg13_lv_pmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMen     eq       eq_n     vss     vss  sg13_lv_nmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMep     eq       eq_n     vdd     vdd  sg13_lv_pmos w=2u   l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Cw_eq    eq       vss      {cw_refbuf_eq}

* pgate: three-input nand with en, and inverter
XMg1n    pgate_n  ref_n    g_mid1  vss  sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMg2n    g_mid1   late_n   g_mid2  vss  sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMg3n    g_mid2   en       vss     vss  sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMg1p    pgate_n  ref_n    vdd     vdd  sg13_lv_pmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMg2p    pgate_n  late_n   vdd     vdd  sg13_lv_pmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMg3p    pgate_n  en       vdd     vdd  sg13_lv_pmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMgn     pgate    pgate_n  vss     vss  sg13_lv_nmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMgp     pgate    pgate_n  vdd     vdd  sg13_lv_pmos w=2u   l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Cw_pgate pgate    vss      {cw_refbuf_pgate}

.ends refbuf
