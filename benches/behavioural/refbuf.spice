* ----------------------------------------------------------------------------
* refbuf.spice  behavioural reference buffer and sampling phases
* ----------------------------------------------------------------------------
* Stands in for the reference input and its phase logic; timing only, no gain.
* With ref the squared reference, late it 0.2 ns later and early it 0.15 ns
* later (ideal lines): eq = ref*!early, clk_s = ref*late, clk_sb = !clk_s,
* pgate = !ref*!late, ref200 = ref; the hold is the reference's low half
* less 0.2 ns. eq ends 50 ps before clk_s starts: an overlap shorts the
* sampler's coupling node to its common mode and offsets the held pair.
* Outputs leave through 100 ohm into 90 fF, about 20 ps edges.
.subckt refbuf refin en clk_s clk_sb eq pgate ref200 vdd vss
+ tguard=0.2n tgap=50p power=1m

* input load and comparator at vdd/2
Cin     refin vss   20f                     $ coupling capacitor seen from the pad
Rin     refin vss   1meg                    $ dc path if refin floats
Bon     on    vss   V = v(en,vss) > v(vdd,vss)/2
Bref    ref   vss   V = v(on,vss) * 0.5*(1 + tanh((v(refin,vss) - v(vdd,vss)/2)/0.05))

* guard delays, matched lines
Tlate   ref   vss   late  vss   z0=50 td={tguard}
Rlate   late  vss   50
Tearly  ref   vss   early vss   z0=50 td={tguard - tgap}
Rearly  early vss   50

* phases, 0 to vdd
Beq     eq_ideal   vss  V = v(vdd,vss) * v(ref,vss)*(1 - v(early,vss))
Bclk    clk_ideal  vss  V = v(vdd,vss) * v(ref,vss)*v(late,vss)
Bclkb   clkb_ideal vss  V = v(vdd,vss) * v(on,vss)*(1 - v(ref,vss)*v(late,vss))
Bgate   gate_ideal vss  V = v(vdd,vss) * v(on,vss)*(1 - v(ref,vss))*(1 - v(late,vss))
Bref200 ref_ideal  vss  V = v(vdd,vss) * v(ref,vss)

* output edges
Req     eq_ideal   eq      100
Rclk    clk_ideal  clk_s   100
Rclkb   clkb_ideal clk_sb  100
Rgate   gate_ideal pgate   100
Rref    ref_ideal  ref200  100
Ceq     eq         vss     90f              $ 9 ps, about 20 ps edges
Cclk    clk_s      vss     90f
Cclkb   clk_sb     vss     90f
Cgate   pgate      vss     90f
Cref    ref200     vss     90f

* planned supply current
Bsupply vdd   vss   I = {power/1.2} * v(on,vss)
.ends refbuf
