* ----------------------------------------------------------------------------
* obuf.sp  output buffer swing, power and pulses at park
* ----------------------------------------------------------------------------
* Run from the top after make headers: SPICE_USERINIT_DIR=build/spice ngspice -b benches/obuf.sp
* The coupling settles for 30 ns. Then park toggles every 5.023 ns: 12 parks
* and 12 unparks, each at another phase of the 312.5 ps output (5 ns is 16
* periods). Shortest pulses are counted from 25 ns.
.include ../build/header/tt.spice
.include ../circuits/obuf.spice
.include ../circuits/wires.spice

.param tper  = 312.5p
.param tedge = 40p
.param vcm   = {vdd-0.2}
.param tstep = 5.023n

V1    vdd   0     {vdd}

* divq-like I and Q: 0.4 V differential peak to peak, 40 ps edges, 50 ohm
Vip   sip   0     PULSE({vcm-0.1} {vcm+0.1} 0 {tedge} {tedge} {tper/2-tedge} {tper})
Vin   sin   0     PULSE({vcm+0.1} {vcm-0.1} 0 {tedge} {tedge} {tper/2-tedge} {tper})
Vqp   sqp   0     PULSE({vcm-0.1} {vcm+0.1} {tper/4} {tedge} {tedge} {tper/2-tedge} {tper})
Vqn   sqn   0     PULSE({vcm+0.1} {vcm-0.1} {tper/4} {tedge} {tedge} {tper/2-tedge} {tper})
Rip   sip   ip    50
Rin   sin   in    50
Rqp   sqp   qp    50
Rqn   sqn   qn    50

* park from the logic, 50 ps edges, asynchronous to the outputs
Vpark spark 0     PULSE(0 {vdd} 30n 50p 50p {tstep-50p} {2*tstep})
Rpark spark park  50
Ven   en    0     {vdd}

* bias current from the bias block
Iib   vdd   ib    20u

Xdut  ip in qp qn park en ib oip oin oqp oqn vdd 0 obuf

* PHY load
Coip  oip   0     150f
Coin  oin   0     150f
Coqp  oqp   0     150f
Coqn  oqn   0     150f

* input capacitance at rest, I and Q
Vai   ai    0     DC {vcm} AC 1
Vaq   aq    0     DC {vcm} AC 1
Vcm2  cm2   0     {vcm}
Iib2  vdd   ib2   20u
Xac   ai cm2 aq cm2 0 en ib2 a1 a2 a3 a4 vdd 0 obuf
Ca1   a1    0     150f
Ca2   a2    0     150f
Ca3   a3    0     150f
Ca4   a4    0     150f

.option method=trap
.tran 5p 152n 0 5p

.control
run
let di = v(oip)-v(oin)
let dq = v(oqp)-v(oqn)
meas tran di_max max di from=25n to=29n
meas tran di_min min di from=25n to=29n
meas tran dq_max max dq from=25n to=29n
meas tran dq_min min dq from=25n to=29n
meas tran i_parked find di at=34n
meas tran q_parked find dq at=34n
meas tran ivdd avg i(V1) from=25n to=29n
meas tran skew trig di val=0 td=25n rise=1 targ dq val=0 td=25n rise=1
let swing_i_mvpp = (di_max-di_min)*1e3
let swing_q_mvpp = (dq_max-dq_min)*1e3
let parked_i_mv  = i_parked*1e3
let parked_q_mv  = q_parked*1e3
let power_mw     = -ivdd*v(vdd)[0]*1e3/2
let iq_delay_ps  = skew*1e12
print swing_i_mvpp swing_q_mvpp parked_i_mv parked_q_mv power_mw iq_delay_ps
* shortest pulse between zero crossings of each differential output
* A failed meas keeps its old value, so the loops stop when tc stops moving.
let tmin_i = 1
let tlast = 0
let tc = 0
let ncross_i = 0
while ncross_i < 2000
  let ncross_i = ncross_i + 1
  meas tran tc when di=0 cross=$&ncross_i td=25n
  if tc <= tlast
    break
  end
  if ncross_i > 1
    if tc - tlast < tmin_i
      let tmin_i = tc - tlast
    end
  end
  let tlast = tc
end
let tmin_q = 1
let tlast = 0
let tc = 0
let ncross_q = 0
while ncross_q < 2000
  let ncross_q = ncross_q + 1
  meas tran tc when dq=0 cross=$&ncross_q td=25n
  if tc <= tlast
    break
  end
  if ncross_q > 1
    if tc - tlast < tmin_q
      let tmin_q = tc - tlast
    end
  end
  let tlast = tc
end
let min_pulse_i_ps = tmin_i*1e12
let min_pulse_q_ps = tmin_q*1e12
print min_pulse_i_ps min_pulse_q_ps ncross_i ncross_q
ac lin 1 3.2g 3.2g
let cin_i_ff = -imag(i(vai))/(2*pi*3.2e9)*1e15
let cin_q_ff = -imag(i(vaq))/(2*pi*3.2e9)*1e15
print cin_i_ff cin_q_ff
.endc
.end
