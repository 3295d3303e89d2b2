* ----------------------------------------------------------------------------
* refbuf_edges.spice  stand-in refbuf with known output edges
* ----------------------------------------------------------------------------
* Each output is a voltage source with 1 ns edges. Crossings of vdd/2 after
* 500 ns: clk_s 5, clk_sb 0, eq 2, pgate 1, and ref200 6 only in the run
* that stops high (stop = 1); before 500 ns: clk_s 3, one of them at 495.5 ns.

.subckt refbuf refin en clk_s clk_sb eq pgate ref200 vdd vss

* input load
Rin      refin    vss      1meg

* clk_s: a pulse at 100 ns, a rise at 495 ns, a fall at 505 ns, two pulses
Vclk_s   clk_s    vss      PWL(0 0 100n 0 101n {vdd} 200n {vdd} 201n 0 495n 0 496n {vdd} 505n {vdd} 506n 0
+                              700n 0 701n {vdd} 800n {vdd} 801n 0 900n 0 901n {vdd} 1000n {vdd} 1001n 0)

* clk_sb held high
Vclk_sb  clk_sb   vss      {vdd}

* eq: a pulse at 1.2 us
Veq      eq       vss      PWL(0 0 1200n 0 1201n {vdd} 1300n {vdd} 1301n 0)

* pgate: a rise at 1.45 us
Vpgate   pgate    vss      PWL(0 0 1450n 0 1451n {vdd})

* ref200: three pulses of height vdd * stop
Vref200  ref200   vss      PWL(0 0 600n 0 601n {vdd*stop} 650n {vdd*stop} 651n 0 800n 0 801n {vdd*stop}
+                              850n {vdd*stop} 851n 0 1000n 0 1001n {vdd*stop} 1050n {vdd*stop} 1051n 0)

.ends refbuf
