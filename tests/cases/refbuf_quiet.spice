* ----------------------------------------------------------------------------
* refbuf_quiet.spice  stand-in refbuf whose outputs never move
* ----------------------------------------------------------------------------

.subckt refbuf refin en clk_s clk_sb eq pgate ref200 vdd vss

* input load
Rin      refin    vss      1meg

* rest state: clk_s high, the rest low
Vclk_s   clk_s    vss      {vdd}
Vclk_sb  clk_sb   vss      0
Veq      eq       vss      0
Vpgate   pgate    vss      0
Vref200  ref200   vss      0

.ends refbuf
