* ----------------------------------------------------------------------------
* loop_linear.sp  continuous phase-domain loop from the plan's gains
* ----------------------------------------------------------------------------
* Reference for loop.sp and loop_step.sp: the same loop averaged over the
* reference cycle, in time units (1 V = 1 ps of edge delay).
* Phase detector kd = as*gm*tau*fref, as = 0.5 V/rad, gm = 13 uS,
* tau = 2.3 ns; VCO kvco = 70 MHz/V at f0 = 6.4 GHz.

.param  f0    = 6.4g
.param  fref  = 200meg
.param  as    = 0.5
.param  gm    = 13u
.param  tau   = 2.3n
.param  kvco  = 70meg
.param  kd    = {as*gm*tau*fref}                   $ A/rad
.param  turn  = 6.283185307179586

.subckt phase_loop xref xvco r1=15k c1=30p c2=0.6p
* detector and pump, VCO late gives current up
Gpd     0      vctrl  xvco xref  {kd*turn*f0*1e-12}
* filter
R1      vctrl  c1     {r1}
C1      c1     0      {c1}
C2      vctrl  0      {c2}
Vmid    mid    0      0.6
* oscillator, faster moves the edge earlier
Gvco    xvco   0      vctrl mid  {kvco/f0*1e12}
Cvco    xvco   0      1
Rvco    xvco   0      1e15
.ends phase_loop

* acquisition from 5.2 ps late: loop.sp's first error less its lock point
Vref_a  xref_a 0      0
Xa      xref_a xvco_a phase_loop

* reference 5 ps late from 300 ns, as in loop_step.sp
Vref_b  xref_b 0      dc 0 ac 1 pwl(0 0 300n 0 300.01n 5)
Xb      xref_b xvco_b phase_loop

.ic v(xvco_a)=5.2 v(xvco_b)=0 v(xa.vctrl)=0.6 v(xa.c1)=0.6 v(xb.vctrl)=0.6 v(xb.c1)=0.6
.option method=trap

.control
* closed-loop response xvco/xref
ac dec 200 10k 200meg
let h = vdb(xvco_b)
meas ac peak_db max h
meas ac bw_hz when h=-3 fall=last
let kd_ua = 0.5*13u*2.3n*200meg*1e6
echo "kd_ua_per_rad $&kd_ua"

* acquisition and step
tran 0.1n 900n uic
let error_a = v(xvco_a) - v(xref_a)
meas tran error_a_94  find error_a at=93.558n
meas tran error_a_304 find error_a at=303.558n
meas tran error_a_599 find error_a at=598.558n
meas tran settle_a when error_a=1 fall=last
let step  = (v(xvco_b) - 0)/5
meas tran t10   when step=0.1 rise=1
meas tran t90   when step=0.9 rise=1
meas tran peak  max step from=300n to=900n
let rise_ns = (t90 - t10)*1e9
let overshoot_pct = (peak - 1)*100
echo "rise_10_90_ns  $&rise_ns"
echo "overshoot_pct  $&overshoot_pct"
.endc
.end
