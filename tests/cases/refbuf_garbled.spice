* ----------------------------------------------------------------------------
* refbuf_garbled.spice  stand-in refbuf cut off in the middle of a line
* ----------------------------------------------------------------------------

.subckt refbuf refin en clk_s clk_sb eq pgate ref200 vdd vss
Rin      refin    vss      1meg
Vclk_s   clk_s    vss      PWL(0 0 100n 0 101n
