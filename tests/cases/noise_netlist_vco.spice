* noise budget test netlist: a cut-down oscillator block
.subckt vco outp outn tl vdd vss
* pair
XM1   outp gp tl vss sg13_lv_nmos w=48u l=0.13u ng=16
+ as=10.3p ad=9.12p
XM2   outn gn tl vss sg13_lv_nmos w=48u l=0.13u ng=16 as=10.3p ad=9.12p
XRg1  gp vb vss rppd w=0.5u l=38.5u b=0 ; bias
.ends vco
