* ----------------------------------------------------------------------------
* lpf.spice  passive loop filter with preset switches to vmid
* ----------------------------------------------------------------------------
* Z(in) = (1 + s R1 C1) / (s (C1 + C2) (1 + s R1 C1 C2 / (C1 + C2)))
* zero 1 / (2 pi R1 C1) = 530 kHz, pole 27 MHz. preset closes transmission
* gates from in and from c1 to vmid; Ron C is 1 ns on in and 1.7 ns on c1.

.subckt lpf in preset vmid vdd vss

* R1, 20 k
* zeta about 1.2 with C1 at K_d of 2.5 uA/rad and 70 MHz/V
XR1      in       c1       vss  rppd         w=2u    l=154.4u b=0          ; wide for low 1/f noise

* C1, 15 pF as two 7.5 pF units
* sets fn near 1.6 MHz, so the closed-loop -3 dB sits near 4.5 MHz
XC1a     c1       vss           cap_cmim     w=70.7u l=70.7u
XC1b     c1       vss           cap_cmim     w=70.7u l=70.7u

* C2, 0.3 pF
* the varactor's channels, switches and wire add about 50 fF
XC2      in       vss           cap_cmim     w=13.2u l=13.2u                 ; 0.26 pF

* preset complement
XMin     preset_n preset   vss      vss  sg13_lv_nmos w=2u   l=0.13u ng=1  as=0.68p  ad=0.68p ps=4.68u  pd=4.68u
XMip     preset_n preset   vdd      vdd  sg13_lv_pmos w=4u   l=0.13u ng=2  as=1.36p  ad=0.76p ps=9.36u  pd=4.76u

* preset of in, about 3 k at mid rail
XMan     in       preset   vmid     vss  sg13_lv_nmos w=2u   l=0.13u ng=1  as=0.68p  ad=0.68p ps=4.68u  pd=4.68u
XMap     in       preset_n vmid     vdd  sg13_lv_pmos w=2u   l=0.13u ng=1  as=0.68p  ad=0.68p ps=4.68u  pd=4.68u

* preset of c1, about 110 ohm at mid rail, where both devices are weakest;
* sized for the slow corner, where Ron doubles
XMcn     c1       preset   vmid     vss  sg13_lv_nmos w=48u  l=0.13u ng=16 as=10.02p ad=9.12p ps=60.68u pd=54.08u
XMcp     c1       preset_n vmid     vdd  sg13_lv_pmos w=48u  l=0.13u ng=16 as=10.02p ad=9.12p ps=60.68u pd=54.08u

* wires
Cw_in    in       vss      {cw_lpf_in}
Cw_c1    c1       vss      {cw_lpf_c1}

.ends lpf
