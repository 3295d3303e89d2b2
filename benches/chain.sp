* ----------------------------------------------------------------------------
* chain.sp  divider chain from the tank to the 100 MHz count
* ----------------------------------------------------------------------------
* Run from the top after make headers: SPICE_USERINIT_DIR=build/spice ngspice -b benches/chain.sp
* For another corner change the header line below to slow or fast.
.include ../build/header/tt.spice
.include ../circuits/divq.spice
.include ../circuits/qbuf.spice
.include ../circuits/div2.spice
.include ../circuits/tspc16.spice
.include ../circuits/wires.spice
.param fin = 6.4g
.param amp = 0.3

* one supply a block, so each block's power reads alone
Vdivq   vdd_divq   0  {vdd}
Vqbuf   vdd_qbuf   0  {vdd}
Vdiv2   vdd_div2   0  {vdd}
Vdummy  vdd_dummy  0  {vdd}
Vtspc   vdd_tspc   0  {vdd}
Vbias   vdd_bias   0  {vdd}
Ven     en         0  {vdd}

* bias currents, standing in for the bias block
Ib1  vdd_bias  ib_divq   20u
Ib2  vdd_bias  ib_qbuf   20u
Ib3  vdd_bias  ib_div2   20u
Ib4  vdd_bias  ib_dummy  20u

* tank stand-in, centred on vdd, 50 ohm a side
Vtp  tp  0  sin({vdd} {amp} {fin} 0 0 0)
Vtn  tn  0  sin({vdd} {amp} {fin} 0 0 180)
Rtp  tp  inp  50
Rtn  tn  inn  50

* chain
Xdivq   inp  inn  ip   in   qp   qn   en   ib_divq  vdd_divq  0  divq
Xqbuf   ip   in   qp   qn   oip  oin  oqp  oqn  en  ib_qbuf  vdd_qbuf  0  qbuf
Xdiv2   oip  oin  c16  en   ib_div2   vdd_div2   0  div2
Xdummy  oqp  oqn  nc   en   ib_dummy  vdd_dummy  0  div2
Xtspc   c16  cnt  en   vdd_tspc  0  tspc16

* later loads, obuf and iqsamp inputs and the logic
Cobuf_ip  ip   0  8f
Cobuf_in  in   0  8f
Cobuf_qp  qp   0  8f
Cobuf_qn  qn   0  8f
Ciq_oip   oip  0  3f
Ciq_oin   oin  0  3f
Ciq_oqp   oqp  0  3f
Ciq_oqn   oqn  0  3f
Clogic    cnt  0  5f

* breaks the symmetric start of each latch ring
.ic v(ip)=1.1 v(in)=0.8 v(xdiv2.ap)=1.1 v(xdiv2.an)=0.8 v(xdummy.ap)=1.1 v(xdummy.an)=0.8

.option method=trap
.save v(inp) v(inn) v(tp) v(ip) v(in) v(qp) v(qn) v(oip) v(oin) v(oqp) v(oqn) v(c16) v(cnt)
+ i(vdivq) i(vqbuf) i(vdiv2) i(vdummy) i(vtspc)

.control
let flist = vector(3)
let flist[0] = 5.6e9
let flist[1] = 6.4e9
let flist[2] = 7.0e9
let k = 0
foreach tag 5g6 6g4 7g0
  let fx = flist[k]
  alterparam fin = $&fx
  reset
  let tstep = 1/(50*fx)
  tran $&tstep 50n 0 $&tstep
  let vi = v(ip) - v(in)
  let vq = v(qp) - v(qn)
  let vdd0 = v(tp)[0]
  * divided frequencies
  meas tran ti1 when vi=0 rise=1 td=30n
  meas tran ti2 when vi=0 rise=33 td=30n
  meas tran td1 when v(c16)=0.6 rise=1 td=25n
  meas tran td2 when v(c16)=0.6 rise=17 td=25n
  meas tran tc1 when v(cnt)=0.6 rise=2
  meas tran tc2 when v(cnt)=0.6 rise=4
  let per = (ti2 - ti1)/32
  let f_in = fx/1e9
  let f_i = 1/per/1e9
  let f_div2 = 16/(td2 - td1)/1e9
  let f_cnt = 2/(tc2 - tc1)/1e6
  * rail levels of the CMOS clocks, qbuf swing
  meas tran c16max max v(c16) from=40n to=50n
  meas tran c16min min v(c16) from=40n to=50n
  meas tran cntmax max v(cnt) from=20n to=50n
  meas tran cntmin min v(cnt) from=20n to=50n
  let vo = v(oip) - v(oin)
  meas tran vomax max vo from=40n to=50n
  meas tran vomin min vo from=40n to=50n
  let swing_qbuf = (vomax - vomin)/2
  * quadrature skew, rising and falling crossings of the last eight cycles
  let ssum = 0
  let j = 0
  repeat 8
    let tsa = 40n + j*per
    meas tran tir when vi=0 rise=1 td=$&tsa
    meas tran tqr when vq=0 rise=1 td=$&tir
    meas tran tif when vi=0 fall=1 td=$&tsa
    meas tran tqf when vq=0 fall=1 td=$&tif
    let ssum = ssum + (tqr - tir) + (tqf - tif)
    let j = j + 1
  end
  let skew_ps = abs(ssum/16 - per/4)*1e12
  * differential swing, peak
  meas tran vimax max vi from=40n to=50n
  meas tran vimin min vi from=40n to=50n
  meas tran vqmax max vq from=40n to=50n
  meas tran vqmin min vq from=40n to=50n
  let swing_i = (vimax - vimin)/2
  let swing_q = (vqmax - vqmin)/2
  * supply power of each block
  meas tran idivq  avg i(vdivq)  from=20n to=50n
  meas tran iqbuf  avg i(vqbuf)  from=20n to=50n
  meas tran idiv2  avg i(vdiv2)  from=20n to=50n
  meas tran idummy avg i(vdummy) from=20n to=50n
  meas tran itspc  avg i(vtspc)  from=20n to=50n
  let p_divq  = -idivq*vdd0*1e3
  let p_qbuf  = -iqbuf*vdd0*1e3
  let p_div2  = -idiv2*vdd0*1e3
  let p_dummy = -idummy*vdd0*1e3
  let p_tspc  = -itspc*vdd0*1e3
  * input capacitance a side, from the fundamental of the current into inp
  let tw = 30n + 128/fx
  let cs = cos(2*pi*fx*time)
  let sn = sin(2*pi*fx*time)
  let iin = (v(tp) - v(inp))/50
  let vac = v(inp) - vdd0
  let x1 = vac*cs
  let x2 = vac*sn
  let x3 = iin*cs
  let x4 = iin*sn
  meas tran va avg x1 from=30n to=$&tw
  meas tran vb avg x2 from=30n to=$&tw
  meas tran ia avg x3 from=30n to=$&tw
  meas tran ib avg x4 from=30n to=$&tw
  let cin_ff = (ia*vb - ib*va)/(va*va + vb*vb)/(2*pi*fx)*1e15
  echo "f_in_ghz_$tag = $&f_in"
  echo "f_i_ghz_$tag = $&f_i"
  echo "f_div2_ghz_$tag = $&f_div2"
  echo "f_cnt_mhz_$tag = $&f_cnt"
  echo "skew_ps_$tag = $&skew_ps"
  echo "swing_i_v_$tag = $&swing_i"
  echo "swing_q_v_$tag = $&swing_q"
  echo "swing_qbuf_v_$tag = $&swing_qbuf"
  echo "c16_low_v_$tag = $&c16min"
  echo "c16_high_v_$tag = $&c16max"
  echo "cnt_low_v_$tag = $&cntmin"
  echo "cnt_high_v_$tag = $&cntmax"
  echo "cin_ff_$tag = $&cin_ff"
  echo "p_divq_mw_$tag = $&p_divq"
  echo "p_qbuf_mw_$tag = $&p_qbuf"
  echo "p_div2_mw_$tag = $&p_div2"
  echo "p_dummy_mw_$tag = $&p_dummy"
  echo "p_tspc16_mw_$tag = $&p_tspc"
  let k = k + 1
end
.endc
.end
