* ----------------------------------------------------------------------------
* cmp.sp  clocked comparator decision, delay, kickback, input capacitance
* ----------------------------------------------------------------------------
* Run from the top after make headers: SPICE_USERINIT_DIR=build/spice ngspice -b benches/cmp.sp
* Corner: change the header line. Common modes 1.0 V (iqsamp) and 0.55 V.
.include ../build/header/tt.spice
.include ../circuits/cmp.spice
.include ../circuits/wires.spice

.param vcm   = 1.0
.param rsrc  = 1k

* supply and 100 MHz clock, 30 ps edges, 50 ohm source
V1    vdd   0     {vdd}
Vclk  clks  0     PULSE(0 {vdd} 5n 30p 30p 4.97n 10n)
Rclk  clks  clk   50

* half the differential input, set while clk is low
* edges at 5 15 25 35 45 55 ns see +2, -2, +200, -0.5, -200, +0.5 mV
* The 0.5 mV steps follow a large input of the other sign (no hysteresis).
Vdif  dif   0     PWL(0,0 2n,0 2.03n,1m 12n,1m 12.03n,-1m 22n,-1m 22.03n,100m
+                     32n,100m 32.03n,-0.25m 42n,-0.25m 42.03n,-100m
+                     52n,-100m 52.03n,0.25m)
* The 1 kohm sources stand for a CML load, so kickback shows.
Esp   sp    0     VOL = {vcm} + v(dif)
Esn   sn    0     VOL = {vcm} - v(dif)
Rp    sp    inp   {rsrc}
Rn    sn    inn   {rsrc}
Xdut  inp   inn   clk   q   vdd  0  cmp
Cq    q     0     5f

* input capacitance, clk held low (reset) and high (evaluate)
Vref  ref   0     {vcm}
Vlo   clo   0     0
Vhi   chi   0     {vdd}
Vac1  ain1  0     DC {vcm} AC 1
Vac2  ain2  0     DC {vcm} AC 1
Xlo   ain1  ref   clo   qlo  vdd  0  cmp
Xhi   ain2  ref   chi   qhi  vdd  0  cmp

.option method=trap

.control
foreach cm 1.0 0.55
  alterparam vcm = $cm
  reset
  tran 2p 62n 0 20p
  echo "common mode = $cm"
  meas tran q_p2m     find v(q) at=14.9n
  meas tran q_m2m     find v(q) at=24.9n
  meas tran q_p200m   find v(q) at=34.9n
  meas tran q_m05m    find v(q) at=44.9n
  meas tran q_m200m   find v(q) at=54.9n
  meas tran q_p05m    find v(q) at=61.9n
  meas tran t200      trig v(clk) val=0.6 td=24n rise=1 targ v(q) val=0.6 td=25n rise=1
  meas tran t2        trig v(clk) val=0.6 td=14n rise=1 targ v(q) val=0.6 td=15n fall=1
  meas tran t05       trig v(clk) val=0.6 td=54n rise=1 targ v(q) val=0.6 td=55n rise=1
  let vcmi = (v(inp)+v(inn))/2
  let vdmi = abs(v(inp)-v(inn)-0.2)
  meas tran cmk_min   min vcmi from=24.9n to=26n
  meas tran dmk_max   max vdmi from=24.9n to=26n
  meas tran dmk_rst   max vdmi from=29.9n to=31n
  meas tran ivdd      avg i(V1) from=5n to=55n
  let tcq_200m_ps   = t200*1e12
  let tcq_2m_ps     = t2*1e12
  let tcq_05m_ps    = t05*1e12
  let kick_cm_mv    = (cmk_min-$cm)*1e3
  let kick_dm_mv    = dmk_max*1e3
  let kick_reset_mv = dmk_rst*1e3
  let power_uw      = -ivdd*v(vdd)[0]*1e6
  print tcq_200m_ps tcq_2m_ps tcq_05m_ps kick_cm_mv kick_dm_mv kick_reset_mv power_uw
  ac lin 1 1G 1G
  let cin_reset_ff  = -imag(i(vac1))/(2*pi*1e9)*1e15
  let cin_eval_ff   = -imag(i(vac2))/(2*pi*1e9)*1e15
  print cin_reset_ff cin_eval_ff
end
.endc
.end
