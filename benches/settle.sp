* ----------------------------------------------------------------------------
* settle.sp  loop settling from the preset, logic in d_cosim
* ----------------------------------------------------------------------------
* bias, refbuf, sampler, pump, lpf and wincmp on transistors; the oscillator
* and the dividers are the fitted stand-ins of benches/behavioural. The
* logic (rtl/ under benches/settle_ctrl.sv) starts with held codes, presets
* vctrl and C1 to vmid, releases them and runs its helper and lock
* detection. Its outputs reach the pump and the filter through kit buffers.
*
* settle.inc in the run folder holds the corner, the includes, the fitted
* values, the start and the run's length; benches/loop.py writes it. To run
* by hand, from that folder: ngspice -b <path to>/benches/settle.sp
* ----------------------------------------------------------------------------
.include settle.inc

* supply and reference
* the reference arrives through 50 ohm with 100 ps edges; it rests at mid
* level until its first edge, so that refbuf's input coupling starts settled
V1       vdd     0        {vdd}
Vref     src     0        PWL(0 {vdd/2} {ref_delay - 50p} {vdd/2} {ref_delay + 50p} {vdd}
+                             {ref_delay + 2.45n} {vdd} {ref_delay + 2.55n} 0
+                             {ref_delay + 4.95n} 0 {ref_delay + 5.05n} {vdd}) r={ref_delay + 50p}
Rref     src     refin    50
Xen      en      vdd 0    sg13g2_tiehi

* blocks on transistors
Xbias    en vmid lvl ib_vco ib_pump ib_divq ib_qbuf ib_div2 ib_div2d ib_obuf vdd 0
+        bias
Xrefbuf  refin en clk_s clk_sb eq pgate ref200 vdd 0
+        refbuf
Xsampler outp outn clk_s clk_sb eq vsp vsn vdd 0
+        sampler
Xpump    vsp vsn pgate up dn en_pump ib_pump vctrl vdd 0
+        pump
Xlpf     vctrl preset vmid vdd 0
+        lpf
Xwincmp  vsp vsn pgate settled vdd 0
+        wincmp

* bias lines of the blocks that are stand-ins here, into their mirror diodes
XMlv     ib_vco  ib_vco  0 0  sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMld     ib_divq ib_divq 0 0  sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMlq     ib_qbuf ib_qbuf 0 0  sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMl2     ib_div2 ib_div2 0 0  sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMl2d    ib_div2d ib_div2d 0 0 sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMlo     ib_obuf ib_obuf 0 0  sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* fitted oscillator and dividers
Xosc     outp outn theta vctrl vdd 0
+        settle_vco f_target={f_target} f_mid={f_mid} vmid={vmid} k1={k1} k2={k2}
+        amplitude={amplitude} common={common} rtank={rtank} cvar={cvar} phase0={phase0}
Xdiv     theta d_clk100 d_cnt d_sgn_i d_sgn_q 0
+        settle_dividers f_target={f_target} phase0={phase0}

* logic inputs: ref200 and settled through kit buffers, as the logic's load
Xbref    ref200_b ref200  vdd 0 sg13g2_buf_1
Xbset    settled_b settled vdd 0 sg13g2_buf_1
Ain      [ref200_b settled_b] [d_ref200 d_settled] logic_in
.model logic_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p)

* logic
* d_cosim maps the scalar ports in module order: ref200 cnt settled sgn_i
* sgn_q, then clk100 preset up dn en_pump lock lol
Actrl    [d_ref200 d_cnt d_settled d_sgn_i d_sgn_q]
+        [d_clk100 d_preset d_up d_dn d_en_pump d_lock d_lol] logic

* logic outputs into kit buffers, which drive the pump and the filter
Aout     [d_clk100 d_preset d_up d_dn d_en_pump d_lock d_lol]
+        [clk100_l preset_l up_l dn_l en_pump_l lock lol] logic_out
.model logic_out dac_bridge(out_low=0 out_high={vdd} t_rise=50p t_fall=50p)
Xbclk    clk100  clk100_l  vdd 0 sg13g2_buf_1
Xbpre    preset  preset_l  vdd 0 sg13g2_buf_1
Xbup     up      up_l      vdd 0 sg13g2_buf_1
Xbdn     dn      dn_l      vdd 0 sg13g2_buf_1
Xben     en_pump en_pump_l vdd 0 sg13g2_buf_1

* preset voltages
.ic v(vctrl)={vctrl0} v(xlpf.c1)={c1_0} v(theta)=0
.option method=trap
.save v(outp) v(outn) v(clk_s) v(vctrl) v(xlpf.c1) v(vsp) v(vsn) v(settled) v(preset) v(up) v(dn)
+     v(lock) v(lol) v(clk100) v(theta)
.tran 1p {stop} 0 {step}
.control
* benches/loop.py sets 'paused' and runs the transient in steps itself
if $?paused eq 0
  set wr_singlescale
  set wr_vecnames
  run
  wrdata settle.txt v(outp) v(outn) v(clk_s) v(vctrl) v(xlpf.c1) v(vsp) v(vsn) v(settled) v(preset) v(up) v(dn) v(lock) v(lol) v(clk100) v(theta)
end
.endc
.end
