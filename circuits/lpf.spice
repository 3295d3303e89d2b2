* ----------------------------------------------------------------------------
* lpf.spice  passive loop filter with preset switches to vmid
* ----------------------------------------------------------------------------
* Z(in) = (1 + s R1 C1) / (s (C1 + C2) (1 + s R1 C1 C2 / (C1 + C2)))
* zero 1 / (2 pi R1 C1) = 550 kHz, pole 25 MHz. preset closes transmission
* gates from in and from c1 to vmid; Ron C is 0.8 ns on in and 1.4 ns on c1.

.subckt lpf in preset vmid vdd vss

* R1, 23 k
* zeta about 1.2 with C1 at K_d of 2.0 uA/rad and Kvco of 70 MHz/V: eq
* clears the held error as pgate falls, so the pump's charge per held volt
* is Gm times about 2.3 ns, not its 3.4 ns of gate
XR1      in       c1       vss  rppd         w=2u    l=179u b=0            ; wide for low 1/f noise

* C1, 12.4 pF as two 6.2 pF units
* sets fn near 1.3 MHz, so the closed-loop -3 dB sits near 4.5 MHz
XC1a     c1       vss           cap_cmim     w=64.4u l=64.4u
XC1b     c1       vss           cap_cmim     w=64.4u l=64.4u

* C2, 0.27 pF
* the varactors, the pump's drains, switches and wire add about 60 fF
XC2      in       vss           cap_cmim     w=11.8u l=11.8u                 ; 0.21 pF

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
Cw_vmid  vmid     vss      {cw_lpf_vmid}

.ends lpf
