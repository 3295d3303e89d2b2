* ----------------------------------------------------------------------------
* pump_standin_blocks.spice  stand-ins for the pump benches' other blocks
* ----------------------------------------------------------------------------
* Known behaviour, no kit device, so that a test of a bench's arithmetic
* runs in seconds: bias gives vmid = vdd / 2; refbuf's clk_s follows refin
* and pgate is high while refin is low (2.5 ns of each 5 ns period); the
* sampler tracks the tank through 1 kohm while clk_s is high and holds on
* 20 fF; lpf is R1, C1 and C2 with C1's node named c1; wincmp's settled
* rests low.

.subckt bias en vmid lvl ib_vco ib_pump ib_divq ib_qbuf ib_div2 ib_div2d ib_obuf vdd vss
Rtop  vdd  vmid  10k
Rbot  vmid vss   10k
Rlvl  lvl  vss   10k
Rvco  ib_vco  vss 10k
Rpump ib_pump vss 10k
Rdivq ib_divq vss 10k
Rqbuf ib_qbuf vss 10k
Rdiv2 ib_div2 vss 10k
Rdivd ib_div2d vss 10k
Robuf ib_obuf vss 10k
.ends bias

.subckt refbuf refin en clk_s clk_sb eq pgate ref200 vdd vss
Bclk  clk_s  vss V = v(vdd)*0.5*(1 + tanh(40*(v(refin) - v(vdd)/2)))
Bclkb clk_sb vss V = v(vdd) - v(clk_s)
Beq   eq     vss V = 0
Bgate pgate  vss V = v(vdd)*0.5*(1 - tanh(40*(v(refin) - v(vdd)/2)))
Bref  ref200 vss V = v(clk_s)
.ends refbuf

.subckt sampler outp outn clk_s clk_sb eq vsp vsn vdd vss
Bp    vss vsp I = (v(outp) - v(vsp))*1m*0.5*(1 + tanh(40*(v(clk_s) - v(vdd)/2)))
Bn    vss vsn I = (v(outn) - v(vsn))*1m*0.5*(1 + tanh(40*(v(clk_s) - v(vdd)/2)))
Cp    vsp vss 20f
Cn    vsn vss 20f
.ends sampler

.subckt lpf vctrl preset vmid vdd vss
R1    vctrl c1  16k
C1    c1    vss 18p
C2    vctrl vss 0.4p
.ends lpf

.subckt wincmp vsp vsn pgate settled vdd vss
Rs    settled vss 10k
.ends wincmp
