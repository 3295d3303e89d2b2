* ----------------------------------------------------------------------------
* hold.sp  loop filter held through standby: droop by leakage
* ----------------------------------------------------------------------------
* Run from the top after make headers: SPICE_USERINIT_DIR=build/spice ngspice -b benches/hold.sp
* Everything on vctrl and C1 as in standby: bias, pump and oscillator off,
* preset low; vctrl and C1 start at 0.6 V. The slow corner (ss, 105 C) is
* the leakiest. Prints hold.droop_mv_per_us over 100 us.

.include build/header/slow.spice
.include circuits/wires.spice
.include circuits/bias.spice
.include circuits/vco.spice
.include circuits/coil.spice
.include circuits/pump.spice
.include circuits/lpf.spice

V1       vdd      0        {vdd}
Ven      en       0        0
Voff     lo       0        0
Xbias    en vmid lvl ib_vco ib_pump ib_divq ib_qbuf ib_div2 ib_div2d ib_obuf vdd 0 bias
Xcoil    outp outn vdd coil
Xvco     outp outn vctrl lo lo lo lo lo lo lo lo lo lo lo en ib_vco vdd 0 vco
Xpump    vsp vsn lo lo lo en ib_pump vctrl vdd 0 pump
Xlpf     vctrl lo vmid vdd 0 lpf

* the hold nodes rest at ground in standby
Rsp      vsp      0        1G
Rsn      vsn      0        1G

* a 1 Tohm shunt gives the floating nodes a DC path (0.6 pA at 0.6 V)
.ic v(vctrl)=0.6 v(xlpf.c1)=0.6
.option method=trap rshunt=1e12
.control
tran 10n 100u 0 500n
meas tran held find v(xlpf.c1) at=100u
let droop = (0.6 - held) * 1e3 / 100
echo "hold.droop_mv_per_us = $&droop"
.endc
.end
