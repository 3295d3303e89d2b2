* bias.sp  bias operating point: currents, vmid, lvl
* ----------------------------------------------------------------------------
* Each current output drives a diode-connected NMOS like the blocks' own;
* vmid carries 100 kohm. Prints the output currents, vmid, lvl and supply.
* ----------------------------------------------------------------------------
.include ../build/header/tt.spice
.include ../circuits/bias.spice

V1    vdd  0    {vdd}
Ven   en   0    {vdd}
X1    en vmid lvl ib_vco ib_pump ib_divq ib_qbuf ib_div2 ib_div2d ib_obuf vdd 0 bias
Rv    vmid 0    100k

* loads
.subckt diode a vss
XM    a a vss vss sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
.ends diode
Xl1   ib_vco   0 diode
Xl2   ib_pump  0 diode
Xl3   ib_divq  0 diode
Xl4   ib_qbuf  0 diode
Xl5   ib_div2  0 diode
Xl6   ib_div2d 0 diode
Xl7   ib_obuf  0 diode

.control
op
let ib_vco_ua  = @n.x1.xmpo.nsg13_lv_pmos[ids]*1e6
let ib_pump_ua = @n.x1.xmo1.nsg13_lv_pmos[ids]*1e6
let vmid_v     = v(vmid)
let lvl_ratio  = v(lvl)/v(vdd)
let power_mw   = -i(V1)*v(vdd)*1e3
echo "bias.ib_vco_ua = $&ib_vco_ua"
echo "bias.ib_pump_ua = $&ib_pump_ua"
echo "bias.vmid_v = $&vmid_v"
echo "bias.lvl_ratio = $&lvl_ratio"
echo "bias.power_mw = $&power_mw"
.endc
.end
