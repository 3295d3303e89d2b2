* ----------------------------------------------------------------------------
* pesspll.spice  top level: the analog blocks and the coil
* ----------------------------------------------------------------------------
* The logic's side of the IP is a port list here: codes, enables and the
* helper in, the detector and counter outputs out. The blocks' own files are
* included by the deck, beside circuits/wires.spice.

.subckt pesspll refin clk_ip clk_in clk_qp clk_qn
+ en en_pump park preset up dn band0 band1 band2 band3 band4 band5
+ tail0 tail1 tail2 tail3 tail4 clk100
+ ref200 cnt cmp settled sgn_i sgn_q vdd vss

* bias
Xbias    en vmid lvl ib_vco ib_pump ib_divq ib_qbuf ib_div2 ib_div2d ib_obuf vdd vss
+        bias

* reference and sampling phases
Xrefbuf  refin en clk_s clk_sb eq pgate ref200 vdd vss
+        refbuf

* oscillator
Xcoil    outp outn vdd
+        coil
Xvco     outp outn vctrl band0 band1 band2 band3 band4 band5
+        tail0 tail1 tail2 tail3 tail4 en ib_vco vdd vss
+        vco

* detector, pump and filter
* wincmp decides on the held sample inside the pump window, before eq
Xsampler outp outn clk_s clk_sb eq vsp vsn vdd vss
+        sampler
Xpump    vsp vsn pgate up dn en_pump ib_pump vctrl vdd vss
+        pump
Xlpf     vctrl preset vmid vdd vss
+        lpf
Xwincmp  vsp vsn pgate settled vdd vss
+        wincmp
Xpkdet   outp outn clk100 lvl cmp vdd vss
+        pkdet

* quadrature divider and its loads
Xdivq    outp outn ip in qp qn en ib_divq vdd vss
+        divq
Xqbuf    ip in qp qn bip bin bqp bqn en ib_qbuf vdd vss
+        qbuf
Xdiv2    bip bin d16 en ib_div2 vdd vss
+        div2
Xdiv2d   bqp bqn d16d en ib_div2d vdd vss
+        div2
Xtspc16  d16 cnt en vdd vss
+        tspc16
Xiqsamp  bip bin bqp bqn clk100 sgn_i sgn_q vdd vss
+        iqsamp

* outputs
Xobuf    ip in qp qn park en ib_obuf clk_ip clk_in clk_qp clk_qn vdd vss
+        obuf
.ends pesspll
