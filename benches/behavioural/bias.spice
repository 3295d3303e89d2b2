* ----------------------------------------------------------------------------
* bias.spice  behavioural bias currents and reference voltages
* ----------------------------------------------------------------------------
* Stands in for the constant-gm bias, the vmid follower and the lvl divider.
* Modelled: vmid = 0.6 V behind 100 ohm, lvl = vdd/2 behind 2 kohm, and
* 20 uA into each ib pin, falling off within 0.2 V of vdd like a mirror.
* All off with en low.
.subckt bias en vmid lvl ib_vco ib_pump ib_divq ib_qbuf ib_div2 ib_div2d ib_obuf
+ vdd vss
+ iref=20u power=0.8m

* enable
Bon     on    vss   V = v(en,vss) > v(vdd,vss)/2

* voltages
Bvmid   vmidi vss   V = 0.6 * v(on,vss)
Rvmid   vmidi vmid  100                     $ follower output
Blvl    lvli  vss   V = 0.5 * v(vdd,vss) * v(on,vss)
Rlvl    lvli  lvl   2k                      $ rppd divider, 4k || 4k

* mirror outputs
Bvco    vdd   ib_vco   I = {iref} * v(on,vss) * tanh(v(vdd,ib_vco)/0.2)
Bpump   vdd   ib_pump  I = {iref} * v(on,vss) * tanh(v(vdd,ib_pump)/0.2)
Bdivq   vdd   ib_divq  I = {iref} * v(on,vss) * tanh(v(vdd,ib_divq)/0.2)
Bqbuf   vdd   ib_qbuf  I = {iref} * v(on,vss) * tanh(v(vdd,ib_qbuf)/0.2)
Bdiv2   vdd   ib_div2  I = {iref} * v(on,vss) * tanh(v(vdd,ib_div2)/0.2)
Bdiv2d  vdd   ib_div2d I = {iref} * v(on,vss) * tanh(v(vdd,ib_div2d)/0.2)
Bobuf   vdd   ib_obuf  I = {iref} * v(on,vss) * tanh(v(vdd,ib_obuf)/0.2)
Rvco    ib_vco   vdd   1meg                 $ mirror output resistance
Rpump   ib_pump  vdd   1meg
Rdivq   ib_divq  vdd   1meg
Rqbuf   ib_qbuf  vdd   1meg
Rdiv2   ib_div2  vdd   1meg
Rdiv2d  ib_div2d vdd   1meg
Robuf   ib_obuf  vdd   1meg

* planned supply current
Bsupply vdd   vss   I = {power/1.2} * v(on,vss)
.ends bias
