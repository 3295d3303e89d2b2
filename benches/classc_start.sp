* ----------------------------------------------------------------------------
* classc_start.sp  start-up of the class-C core variant from standby
* ----------------------------------------------------------------------------
* Run from the top after make headers:
*   SPICE_USERINIT_DIR=build/spice ngspice -b benches/classc_start.sp
* The netlist of classc.sp. tankreg is on throughout (its own en high); the
* oscillator's en rises at 5 ns from standby (gc at vss, no tail current),
* the tank at rest on vct but for a 5 mV kick. Prints the amplitude a side
* every 10 ns, the time to within 5 % of the last 10 ns's amplitude, gc and
* the tail node at the end, and the largest voltage on any terminal pair of
* vcotx's devices over the whole start (design review, P2). The stress lines
* are written from classc_vco.spice's device list by benches/classc/gen.py
* and must be rewritten with it.
.include ../build/header/tt.spice
.include ../circuits/wires.spice
.include classc_vco.spice
* coiltx is in classc_vco.spice
.include ../circuits/tankreg.spice
.include ../circuits/bias.spice
.include ../circuits/sampler.spice
.include ../circuits/cmp.spice
.include ../circuits/pkdet.spice
.include ../circuits/divq.spice
.include ../circuits/qbuf.spice

.param band=32 tail=4 vc=0.6 kick=0.005
.param lpri=2.5n lsec=5.5n kx=0.8 wfix=5u wpair=48u ibadj=0
.func bit(x, d) {floor(x/d) - 2*floor(x/(2*d))}

V1      vdd  0    {vdd}
Ven     en   0    PWL(0 0 5n 0 5.1n {vdd})
Vrp     rp   0    {vdd}
Vc      vctrl 0   {vc}
Vb0 b0 0 {vdd*bit(band,1)}
Vb1 b1 0 {vdd*bit(band,2)}
Vb2 b2 0 {vdd*bit(band,4)}
Vb3 b3 0 {vdd*bit(band,8)}
Vb4 b4 0 {vdd*bit(band,16)}
Vb5 b5 0 {vdd*bit(band,32)}
Vt0 t0 0 {vdd*bit(tail,1)}
Vt1 t1 0 {vdd*bit(tail,2)}
Vt2 t2 0 {vdd*bit(tail,4)}
Vt3 t3 0 {vdd*bit(tail,8)}
Vt4 t4 0 {vdd*bit(tail,16)}
Vlo     lo   0    0
Vhi     hi   0    {vdd}
Iib     vdd  ibr  20u
* ibadj takes part of ib_vco away: a DAC of less current, for design-time runs
Iadj    ib   0    {ibadj}

Xbias   en vmid lvl ib ib_pump ib_divq ib_qbuf ib_div2 ib_div2d ib_obuf vdd 0 bias
Xr      vct  rp   ibr vdd 0 tankreg
Xc      outp outn vct gp gn gc coiltx lpri={lpri} lsec={lsec} k={kx}
Xo      outp outn gp gn gc vctrl b0 b1 b2 b3 b4 b5 t0 t1 t2 t3 t4 en ib vdd 0 vcotx wfix={wfix} wpair={wpair}
Xsamp   outp outn lo hi lo vsp vsn vdd 0 sampler
Xpkdet  outp outn lo lvl cmp vdd 0 pkdet
Xdivq   outp outn ip in qp qn en ib_divq vdd 0 divq
Xqbuf   ip in qp qn oip oin oqp oqn en ib_qbuf vdd 0 qbuf

.ic v(outp)={0.72*vdd+kick} v(outn)={0.72*vdd-kick}
+ v(ip)={vdd-0.1} v(in)={vdd-0.4}
.option method=trap rshunt=1e12

.control
save v(b0) v(b1) v(b2) v(b3) v(b4) v(b5) v(en) v(gc) v(gn) v(gp) v(ib) v(outn) v(outp) v(t0) v(t1) v(t2) v(t3) v(t4) v(vctrl) v(xo.a0) v(xo.a1) v(xo.a2) v(xo.a3) v(xo.a4) v(xo.a5) v(xo.b0) v(xo.b1) v(xo.b2) v(xo.b3) v(xo.b4) v(xo.b5) v(xo.enb) v(xo.ga) v(xo.gbp) v(xo.gs) v(xo.gv1n) v(xo.gv1p) v(xo.gv2n) v(xo.gv2p) v(xo.gv3n) v(xo.gv3p) v(xo.gv4n) v(xo.gv4p) v(xo.k0) v(xo.k1) v(xo.k2) v(xo.k3) v(xo.k4) v(xo.k5) v(xo.tl) v(xo.tlf) v(xo.vr) v(xo.vrt) v(xo.x0) v(xo.x1) v(xo.x2) v(xo.x3) v(xo.x4) v(vdd) v(vct) v(xo.vr) v(xo.tl)
let t_stop = 400e-9
tran 2p $&t_stop 0 3p
linearize
let w = time ge 0
let vd = v(outp)-v(outn)
let k = 0
let na = floor(t_stop/10e-9)
let env = vector(na)
while k < na
  let t0 = k*10e-9
  let t1 = t0 + 10e-9
  meas tran hi max vd from=$&t0 to=$&t1
  meas tran lo min vd from=$&t0 to=$&t1
  let env[k] = (hi-lo)/4
  let k = k + 1
end
print env
let a_end = env[na-1]
let k = na - 1
let t_settle = 0
while k > 0
  if abs(env[k-1] - a_end) > 0.05*a_end
    let t_settle = k*10e-9 - 5e-9
    break
  end
  let k = k - 1
end
meas tran gc_end avg v(gc) from=390n to=400n
meas tran tl_end avg v(xo.tl) from=390n to=400n
meas tran vr_end avg v(xo.vr) from=390n to=400n
meas tran vct_min min v(vct)
meas tran vct_max max v(vct)
let smax = 0
let score = 0
let s = vecmax(w*abs(v(b0)))
if s > smax
  let smax = s
  echo worst 0 b0
end
let s = vecmax(w*abs(v(b1)))
if s > smax
  let smax = s
  echo worst 0 b1
end
let s = vecmax(w*abs(v(b2)))
if s > smax
  let smax = s
  echo worst 0 b2
end
let s = vecmax(w*abs(v(b3)))
if s > smax
  let smax = s
  echo worst 0 b3
end
let s = vecmax(w*abs(v(b4)))
if s > smax
  let smax = s
  echo worst 0 b4
end
let s = vecmax(w*abs(v(b5)))
if s > smax
  let smax = s
  echo worst 0 b5
end
let s = vecmax(w*abs(v(en)))
if s > smax
  let smax = s
  echo worst 0 en
end
let s = vecmax(w*abs(v(gc)))
if s > smax
  let smax = s
  echo worst 0 gc
end
if s > score
  let score = s
  echo worstcore 0 gc
end
let s = vecmax(w*abs(v(gn)))
if s > smax
  let smax = s
  echo worst 0 gn
end
if s > score
  let score = s
  echo worstcore 0 gn
end
let s = vecmax(w*abs(v(gp)))
if s > smax
  let smax = s
  echo worst 0 gp
end
if s > score
  let score = s
  echo worstcore 0 gp
end
let s = vecmax(w*abs(v(ib)))
if s > smax
  let smax = s
  echo worst 0 ib
end
if s > score
  let score = s
  echo worstcore 0 ib
end
let s = vecmax(w*abs(v(outn)))
if s > smax
  let smax = s
  echo worst 0 outn
end
if s > score
  let score = s
  echo worstcore 0 outn
end
let s = vecmax(w*abs(v(outp)))
if s > smax
  let smax = s
  echo worst 0 outp
end
if s > score
  let score = s
  echo worstcore 0 outp
end
let s = vecmax(w*abs(v(t0)))
if s > smax
  let smax = s
  echo worst 0 t0
end
let s = vecmax(w*abs(v(t1)))
if s > smax
  let smax = s
  echo worst 0 t1
end
let s = vecmax(w*abs(v(t2)))
if s > smax
  let smax = s
  echo worst 0 t2
end
let s = vecmax(w*abs(v(t3)))
if s > smax
  let smax = s
  echo worst 0 t3
end
let s = vecmax(w*abs(v(t4)))
if s > smax
  let smax = s
  echo worst 0 t4
end
let s = vecmax(w*abs(v(vctrl)))
if s > smax
  let smax = s
  echo worst 0 vctrl
end
let s = vecmax(w*abs(v(xo.a0)))
if s > smax
  let smax = s
  echo worst 0 xo.a0
end
let s = vecmax(w*abs(v(xo.a1)))
if s > smax
  let smax = s
  echo worst 0 xo.a1
end
let s = vecmax(w*abs(v(xo.a2)))
if s > smax
  let smax = s
  echo worst 0 xo.a2
end
let s = vecmax(w*abs(v(xo.a3)))
if s > smax
  let smax = s
  echo worst 0 xo.a3
end
let s = vecmax(w*abs(v(xo.a4)))
if s > smax
  let smax = s
  echo worst 0 xo.a4
end
let s = vecmax(w*abs(v(xo.a5)))
if s > smax
  let smax = s
  echo worst 0 xo.a5
end
let s = vecmax(w*abs(v(xo.b0)))
if s > smax
  let smax = s
  echo worst 0 xo.b0
end
let s = vecmax(w*abs(v(xo.b1)))
if s > smax
  let smax = s
  echo worst 0 xo.b1
end
let s = vecmax(w*abs(v(xo.b2)))
if s > smax
  let smax = s
  echo worst 0 xo.b2
end
let s = vecmax(w*abs(v(xo.b3)))
if s > smax
  let smax = s
  echo worst 0 xo.b3
end
let s = vecmax(w*abs(v(xo.b4)))
if s > smax
  let smax = s
  echo worst 0 xo.b4
end
let s = vecmax(w*abs(v(xo.b5)))
if s > smax
  let smax = s
  echo worst 0 xo.b5
end
let s = vecmax(w*abs(v(xo.enb)))
if s > smax
  let smax = s
  echo worst 0 xo.enb
end
if s > score
  let score = s
  echo worstcore 0 xo.enb
end
let s = vecmax(w*abs(v(xo.ga)))
if s > smax
  let smax = s
  echo worst 0 xo.ga
end
if s > score
  let score = s
  echo worstcore 0 xo.ga
end
let s = vecmax(w*abs(v(xo.gbp)))
if s > smax
  let smax = s
  echo worst 0 xo.gbp
end
if s > score
  let score = s
  echo worstcore 0 xo.gbp
end
let s = vecmax(w*abs(v(xo.gv1n)))
if s > smax
  let smax = s
  echo worst 0 xo.gv1n
end
let s = vecmax(w*abs(v(xo.gv1p)))
if s > smax
  let smax = s
  echo worst 0 xo.gv1p
end
let s = vecmax(w*abs(v(xo.gv2n)))
if s > smax
  let smax = s
  echo worst 0 xo.gv2n
end
let s = vecmax(w*abs(v(xo.gv2p)))
if s > smax
  let smax = s
  echo worst 0 xo.gv2p
end
let s = vecmax(w*abs(v(xo.gv3n)))
if s > smax
  let smax = s
  echo worst 0 xo.gv3n
end
let s = vecmax(w*abs(v(xo.gv3p)))
if s > smax
  let smax = s
  echo worst 0 xo.gv3p
end
let s = vecmax(w*abs(v(xo.gv4n)))
if s > smax
  let smax = s
  echo worst 0 xo.gv4n
end
let s = vecmax(w*abs(v(xo.gv4p)))
if s > smax
  let smax = s
  echo worst 0 xo.gv4p
end
let s = vecmax(w*abs(v(xo.k0)))
if s > smax
  let smax = s
  echo worst 0 xo.k0
end
let s = vecmax(w*abs(v(xo.k1)))
if s > smax
  let smax = s
  echo worst 0 xo.k1
end
let s = vecmax(w*abs(v(xo.k2)))
if s > smax
  let smax = s
  echo worst 0 xo.k2
end
let s = vecmax(w*abs(v(xo.k3)))
if s > smax
  let smax = s
  echo worst 0 xo.k3
end
let s = vecmax(w*abs(v(xo.k4)))
if s > smax
  let smax = s
  echo worst 0 xo.k4
end
let s = vecmax(w*abs(v(xo.k5)))
if s > smax
  let smax = s
  echo worst 0 xo.k5
end
let s = vecmax(w*abs(v(xo.tl)))
if s > smax
  let smax = s
  echo worst 0 xo.tl
end
if s > score
  let score = s
  echo worstcore 0 xo.tl
end
let s = vecmax(w*abs(v(xo.x0)))
if s > smax
  let smax = s
  echo worst 0 xo.x0
end
let s = vecmax(w*abs(v(xo.x1)))
if s > smax
  let smax = s
  echo worst 0 xo.x1
end
let s = vecmax(w*abs(v(xo.x2)))
if s > smax
  let smax = s
  echo worst 0 xo.x2
end
let s = vecmax(w*abs(v(xo.x3)))
if s > smax
  let smax = s
  echo worst 0 xo.x3
end
let s = vecmax(w*abs(v(xo.x4)))
if s > smax
  let smax = s
  echo worst 0 xo.x4
end
let s = vecmax(w*abs(v(b0)-v(vdd)))
if s > smax
  let smax = s
  echo worst b0 vdd
end
let s = vecmax(w*abs(v(b0)-v(xo.a0)))
if s > smax
  let smax = s
  echo worst b0 xo.a0
end
let s = vecmax(w*abs(v(b0)-v(xo.b0)))
if s > smax
  let smax = s
  echo worst b0 xo.b0
end
let s = vecmax(w*abs(v(b0)-v(xo.k0)))
if s > smax
  let smax = s
  echo worst b0 xo.k0
end
let s = vecmax(w*abs(v(b1)-v(vdd)))
if s > smax
  let smax = s
  echo worst b1 vdd
end
let s = vecmax(w*abs(v(b1)-v(xo.a1)))
if s > smax
  let smax = s
  echo worst b1 xo.a1
end
let s = vecmax(w*abs(v(b1)-v(xo.b1)))
if s > smax
  let smax = s
  echo worst b1 xo.b1
end
let s = vecmax(w*abs(v(b1)-v(xo.k1)))
if s > smax
  let smax = s
  echo worst b1 xo.k1
end
let s = vecmax(w*abs(v(b2)-v(vdd)))
if s > smax
  let smax = s
  echo worst b2 vdd
end
let s = vecmax(w*abs(v(b2)-v(xo.a2)))
if s > smax
  let smax = s
  echo worst b2 xo.a2
end
let s = vecmax(w*abs(v(b2)-v(xo.b2)))
if s > smax
  let smax = s
  echo worst b2 xo.b2
end
let s = vecmax(w*abs(v(b2)-v(xo.k2)))
if s > smax
  let smax = s
  echo worst b2 xo.k2
end
let s = vecmax(w*abs(v(b3)-v(vdd)))
if s > smax
  let smax = s
  echo worst b3 vdd
end
let s = vecmax(w*abs(v(b3)-v(xo.a3)))
if s > smax
  let smax = s
  echo worst b3 xo.a3
end
let s = vecmax(w*abs(v(b3)-v(xo.b3)))
if s > smax
  let smax = s
  echo worst b3 xo.b3
end
let s = vecmax(w*abs(v(b3)-v(xo.k3)))
if s > smax
  let smax = s
  echo worst b3 xo.k3
end
let s = vecmax(w*abs(v(b4)-v(vdd)))
if s > smax
  let smax = s
  echo worst b4 vdd
end
let s = vecmax(w*abs(v(b4)-v(xo.a4)))
if s > smax
  let smax = s
  echo worst b4 xo.a4
end
let s = vecmax(w*abs(v(b4)-v(xo.b4)))
if s > smax
  let smax = s
  echo worst b4 xo.b4
end
let s = vecmax(w*abs(v(b4)-v(xo.k4)))
if s > smax
  let smax = s
  echo worst b4 xo.k4
end
let s = vecmax(w*abs(v(b5)-v(vdd)))
if s > smax
  let smax = s
  echo worst b5 vdd
end
let s = vecmax(w*abs(v(b5)-v(xo.a5)))
if s > smax
  let smax = s
  echo worst b5 xo.a5
end
let s = vecmax(w*abs(v(b5)-v(xo.b5)))
if s > smax
  let smax = s
  echo worst b5 xo.b5
end
let s = vecmax(w*abs(v(b5)-v(xo.k5)))
if s > smax
  let smax = s
  echo worst b5 xo.k5
end
let s = vecmax(w*abs(v(en)-v(vdd)))
if s > smax
  let smax = s
  echo worst en vdd
end
if s > score
  let score = s
  echo worstcore en vdd
end
let s = vecmax(w*abs(v(en)-v(xo.enb)))
if s > smax
  let smax = s
  echo worst en xo.enb
end
let s = vecmax(w*abs(v(en)-v(xo.gbp)))
if s > smax
  let smax = s
  echo worst en xo.gbp
end
if s > score
  let score = s
  echo worstcore en xo.gbp
end
let s = vecmax(w*abs(v(gc)-v(vdd)))
if s > smax
  let smax = s
  echo worst gc vdd
end
if s > score
  let score = s
  echo worstcore gc vdd
end
let s = vecmax(w*abs(v(gc)-v(xo.enb)))
if s > smax
  let smax = s
  echo worst gc xo.enb
end
if s > score
  let score = s
  echo worstcore gc xo.enb
end
let s = vecmax(w*abs(v(gc)-v(xo.ga)))
if s > smax
  let smax = s
  echo worst gc xo.ga
end
if s > score
  let score = s
  echo worstcore gc xo.ga
end
let s = vecmax(w*abs(v(gc)-v(xo.gs)))
if s > smax
  let smax = s
  echo worst gc xo.gs
end
if s > score
  let score = s
  echo worstcore gc xo.gs
end
let s = vecmax(w*abs(v(gc)-v(xo.tlf)))
if s > smax
  let smax = s
  echo worst gc xo.tlf
end
if s > score
  let score = s
  echo worstcore gc xo.tlf
end
let s = vecmax(w*abs(v(gn)-v(outn)))
if s > smax
  let smax = s
  echo worst gn outn
end
if s > score
  let score = s
  echo worstcore gn outn
end
let s = vecmax(w*abs(v(gn)-v(xo.tl)))
if s > smax
  let smax = s
  echo worst gn xo.tl
end
if s > score
  let score = s
  echo worstcore gn xo.tl
end
let s = vecmax(w*abs(v(gp)-v(outp)))
if s > smax
  let smax = s
  echo worst gp outp
end
if s > score
  let score = s
  echo worstcore gp outp
end
let s = vecmax(w*abs(v(gp)-v(xo.tl)))
if s > smax
  let smax = s
  echo worst gp xo.tl
end
if s > score
  let score = s
  echo worstcore gp xo.tl
end
let s = vecmax(w*abs(v(ib)-v(xo.enb)))
if s > smax
  let smax = s
  echo worst ib xo.enb
end
let s = vecmax(w*abs(v(ib)-v(xo.gbp)))
if s > smax
  let smax = s
  echo worst ib xo.gbp
end
if s > score
  let score = s
  echo worstcore ib xo.gbp
end
let s = vecmax(w*abs(v(ib)-v(xo.tl)))
if s > smax
  let smax = s
  echo worst ib xo.tl
end
let s = vecmax(w*abs(v(ib)-v(xo.x0)))
if s > smax
  let smax = s
  echo worst ib xo.x0
end
let s = vecmax(w*abs(v(ib)-v(xo.x1)))
if s > smax
  let smax = s
  echo worst ib xo.x1
end
let s = vecmax(w*abs(v(ib)-v(xo.x2)))
if s > smax
  let smax = s
  echo worst ib xo.x2
end
let s = vecmax(w*abs(v(ib)-v(xo.x3)))
if s > smax
  let smax = s
  echo worst ib xo.x3
end
let s = vecmax(w*abs(v(ib)-v(xo.x4)))
if s > smax
  let smax = s
  echo worst ib xo.x4
end
let s = vecmax(w*abs(v(outn)-v(xo.tl)))
if s > smax
  let smax = s
  echo worst outn xo.tl
end
if s > score
  let score = s
  echo worstcore outn xo.tl
end
let s = vecmax(w*abs(v(outp)-v(xo.tl)))
if s > smax
  let smax = s
  echo worst outp xo.tl
end
if s > score
  let score = s
  echo worstcore outp xo.tl
end
let s = vecmax(w*abs(v(t0)-v(xo.tl)))
if s > smax
  let smax = s
  echo worst t0 xo.tl
end
let s = vecmax(w*abs(v(t0)-v(xo.x0)))
if s > smax
  let smax = s
  echo worst t0 xo.x0
end
let s = vecmax(w*abs(v(t1)-v(xo.tl)))
if s > smax
  let smax = s
  echo worst t1 xo.tl
end
let s = vecmax(w*abs(v(t1)-v(xo.x1)))
if s > smax
  let smax = s
  echo worst t1 xo.x1
end
let s = vecmax(w*abs(v(t2)-v(xo.tl)))
if s > smax
  let smax = s
  echo worst t2 xo.tl
end
let s = vecmax(w*abs(v(t2)-v(xo.x2)))
if s > smax
  let smax = s
  echo worst t2 xo.x2
end
let s = vecmax(w*abs(v(t3)-v(xo.tl)))
if s > smax
  let smax = s
  echo worst t3 xo.tl
end
let s = vecmax(w*abs(v(t3)-v(xo.x3)))
if s > smax
  let smax = s
  echo worst t3 xo.x3
end
let s = vecmax(w*abs(v(t4)-v(xo.tl)))
if s > smax
  let smax = s
  echo worst t4 xo.tl
end
let s = vecmax(w*abs(v(t4)-v(xo.x4)))
if s > smax
  let smax = s
  echo worst t4 xo.x4
end
let s = vecmax(w*abs(v(vctrl)-v(xo.gv1n)))
if s > smax
  let smax = s
  echo worst vctrl xo.gv1n
end
let s = vecmax(w*abs(v(vctrl)-v(xo.gv1p)))
if s > smax
  let smax = s
  echo worst vctrl xo.gv1p
end
let s = vecmax(w*abs(v(vctrl)-v(xo.gv2n)))
if s > smax
  let smax = s
  echo worst vctrl xo.gv2n
end
let s = vecmax(w*abs(v(vctrl)-v(xo.gv2p)))
if s > smax
  let smax = s
  echo worst vctrl xo.gv2p
end
let s = vecmax(w*abs(v(vctrl)-v(xo.gv3n)))
if s > smax
  let smax = s
  echo worst vctrl xo.gv3n
end
let s = vecmax(w*abs(v(vctrl)-v(xo.gv3p)))
if s > smax
  let smax = s
  echo worst vctrl xo.gv3p
end
let s = vecmax(w*abs(v(vctrl)-v(xo.gv4n)))
if s > smax
  let smax = s
  echo worst vctrl xo.gv4n
end
let s = vecmax(w*abs(v(vctrl)-v(xo.gv4p)))
if s > smax
  let smax = s
  echo worst vctrl xo.gv4p
end
let s = vecmax(w*abs(v(vdd)-v(xo.enb)))
if s > smax
  let smax = s
  echo worst vdd xo.enb
end
if s > score
  let score = s
  echo worstcore vdd xo.enb
end
let s = vecmax(w*abs(v(vdd)-v(xo.ga)))
if s > smax
  let smax = s
  echo worst vdd xo.ga
end
if s > score
  let score = s
  echo worstcore vdd xo.ga
end
let s = vecmax(w*abs(v(vdd)-v(xo.gbp)))
if s > smax
  let smax = s
  echo worst vdd xo.gbp
end
if s > score
  let score = s
  echo worstcore vdd xo.gbp
end
let s = vecmax(w*abs(v(vdd)-v(xo.gs)))
if s > smax
  let smax = s
  echo worst vdd xo.gs
end
if s > score
  let score = s
  echo worstcore vdd xo.gs
end
let s = vecmax(w*abs(v(vdd)-v(xo.k0)))
if s > smax
  let smax = s
  echo worst vdd xo.k0
end
let s = vecmax(w*abs(v(vdd)-v(xo.k1)))
if s > smax
  let smax = s
  echo worst vdd xo.k1
end
let s = vecmax(w*abs(v(vdd)-v(xo.k2)))
if s > smax
  let smax = s
  echo worst vdd xo.k2
end
let s = vecmax(w*abs(v(vdd)-v(xo.k3)))
if s > smax
  let smax = s
  echo worst vdd xo.k3
end
let s = vecmax(w*abs(v(vdd)-v(xo.k4)))
if s > smax
  let smax = s
  echo worst vdd xo.k4
end
let s = vecmax(w*abs(v(vdd)-v(xo.k5)))
if s > smax
  let smax = s
  echo worst vdd xo.k5
end
let s = vecmax(w*abs(v(vdd)-v(xo.tlf)))
if s > smax
  let smax = s
  echo worst vdd xo.tlf
end
if s > score
  let score = s
  echo worstcore vdd xo.tlf
end
let s = vecmax(w*abs(v(vdd)-v(xo.vr)))
if s > smax
  let smax = s
  echo worst vdd xo.vr
end
if s > score
  let score = s
  echo worstcore vdd xo.vr
end
let s = vecmax(w*abs(v(vdd)-v(xo.vrt)))
if s > smax
  let smax = s
  echo worst vdd xo.vrt
end
if s > score
  let score = s
  echo worstcore vdd xo.vrt
end
let s = vecmax(w*abs(v(xo.a0)-v(xo.b0)))
if s > smax
  let smax = s
  echo worst xo.a0 xo.b0
end
let s = vecmax(w*abs(v(xo.a1)-v(xo.b1)))
if s > smax
  let smax = s
  echo worst xo.a1 xo.b1
end
let s = vecmax(w*abs(v(xo.a2)-v(xo.b2)))
if s > smax
  let smax = s
  echo worst xo.a2 xo.b2
end
let s = vecmax(w*abs(v(xo.a3)-v(xo.b3)))
if s > smax
  let smax = s
  echo worst xo.a3 xo.b3
end
let s = vecmax(w*abs(v(xo.a4)-v(xo.b4)))
if s > smax
  let smax = s
  echo worst xo.a4 xo.b4
end
let s = vecmax(w*abs(v(xo.a5)-v(xo.b5)))
if s > smax
  let smax = s
  echo worst xo.a5 xo.b5
end
let s = vecmax(w*abs(v(xo.enb)-v(xo.vrt)))
if s > smax
  let smax = s
  echo worst xo.enb xo.vrt
end
if s > score
  let score = s
  echo worstcore xo.enb xo.vrt
end
let s = vecmax(w*abs(v(xo.ga)-v(xo.gs)))
if s > smax
  let smax = s
  echo worst xo.ga xo.gs
end
if s > score
  let score = s
  echo worstcore xo.ga xo.gs
end
let s = vecmax(w*abs(v(xo.ga)-v(xo.vr)))
if s > smax
  let smax = s
  echo worst xo.ga xo.vr
end
if s > score
  let score = s
  echo worstcore xo.ga xo.vr
end
let s = vecmax(w*abs(v(xo.gbp)-v(xo.gs)))
if s > smax
  let smax = s
  echo worst xo.gbp xo.gs
end
if s > score
  let score = s
  echo worstcore xo.gbp xo.gs
end
let s = vecmax(w*abs(v(xo.gs)-v(xo.tlf)))
if s > smax
  let smax = s
  echo worst xo.gs xo.tlf
end
if s > score
  let score = s
  echo worstcore xo.gs xo.tlf
end
let s = vecmax(w*abs(v(xo.gs)-v(xo.vr)))
if s > smax
  let smax = s
  echo worst xo.gs xo.vr
end
if s > score
  let score = s
  echo worstcore xo.gs xo.vr
end
let s = vecmax(w*abs(v(xo.tl)-v(xo.x0)))
if s > smax
  let smax = s
  echo worst xo.tl xo.x0
end
let s = vecmax(w*abs(v(xo.tl)-v(xo.x1)))
if s > smax
  let smax = s
  echo worst xo.tl xo.x1
end
let s = vecmax(w*abs(v(xo.tl)-v(xo.x2)))
if s > smax
  let smax = s
  echo worst xo.tl xo.x2
end
let s = vecmax(w*abs(v(xo.tl)-v(xo.x3)))
if s > smax
  let smax = s
  echo worst xo.tl xo.x3
end
let s = vecmax(w*abs(v(xo.tl)-v(xo.x4)))
if s > smax
  let smax = s
  echo worst xo.tl xo.x4
end
print a_end t_settle gc_end tl_end vr_end vct_min vct_max score smax
.endc
.end
