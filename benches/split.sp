* ----------------------------------------------------------------------------
* split.sp  tank frequency while the sampler's main pair tracks and holds
* ----------------------------------------------------------------------------
* Run from the top after make headers: SPICE_USERINIT_DIR=build/spice ngspice -b benches/split.sp
* For another corner change the header line below to slow or fast.
.include ../build/header/tt.spice
.include ../circuits/wires.spice
.include ../circuits/bias.spice
.include ../circuits/coil.spice
.include ../circuits/vco.spice
.include ../circuits/sampler.spice
.include ../circuits/pump.spice
.include ../circuits/wincmp.spice
.include ../circuits/lpf.spice
.include ../circuits/cmp.spice
.include ../circuits/pkdet.spice
.include ../circuits/divq.spice
.include ../circuits/qbuf.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

V1      vdd  0    {vdd}
Xhi     hi   vdd 0 sg13g2_tiehi
Xlo     lo   vdd 0 sg13g2_tielo

* two oscillators on band 32 and tail code 16 (binary 10000), alike but for
* the sampler's phase: in a the main pair tracks, in b the dummy pair does
.subckt tankset outp outn clk_s clk_sb hi lo vdd vss
Xbias   hi vmid lvl ib_vco ib_pump ib_divq ib_qbuf ib_div2 ib_div2d ib_obuf vdd vss bias
Xcoil   outp outn vdd coil
Xvco    outp outn vctrl lo lo lo lo lo hi lo lo lo lo hi hi ib_vco vdd vss vco
Xsamp   outp outn clk_s clk_sb lo vsp vsn vdd vss sampler
Xpump   vsp vsn lo lo lo lo ib_pump vctrl vdd vss pump
Xwin    vsp vsn lo settled vdd vss wincmp
Xlpf    vctrl lo vmid vdd vss lpf
Xpkdet  outp outn lo lvl cmp vdd vss pkdet
Xdivq   outp outn ip in qp qn hi ib_divq vdd vss divq
Xqbuf   ip in qp qn oip oin oqp oqn hi ib_qbuf vdd vss qbuf
.ends tankset

Xa      aoutp aoutn hi lo hi lo vdd 0 tankset
Xb      boutp boutn lo hi hi lo vdd 0 tankset

.ic v(xa.vctrl)={vdd/2} v(xa.xlpf.c1)={vdd/2} v(xb.vctrl)={vdd/2} v(xb.xlpf.c1)={vdd/2}
.ic v(aoutp)={vdd+0.15} v(aoutn)={vdd-0.15} v(boutp)={vdd+0.15} v(boutn)={vdd-0.15}
.ic v(xa.ip)={vdd-0.1} v(xa.in)={vdd-0.4} v(xb.ip)={vdd-0.1} v(xb.in)={vdd-0.4}
.option method=trap
.tran 1p 6n 0 3p

.control
run
meas tran ta1 when v(aoutp)=v(aoutn) rise=10
meas tran ta2 when v(aoutp)=v(aoutn) rise=30
meas tran tb1 when v(boutp)=v(boutn) rise=10
meas tran tb2 when v(boutp)=v(boutn) rise=30
let track_ghz = 20/(ta2-ta1)/1e9
let hold_ghz = 20/(tb2-tb1)/1e9
let split_mhz = (track_ghz-hold_ghz)*1e3
print track_ghz hold_ghz split_mhz
.endc
.end
