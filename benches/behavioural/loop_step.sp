* ----------------------------------------------------------------------------
* loop_step.sp  behavioural loop response to a reference phase step
* ----------------------------------------------------------------------------
* The loop of loop.sp started on its lock point; the reference is delayed by
* 5 ps at 300 ns. The deck runs twice, without and with the step, and reads
* the VCO's edge delay as the difference of the two runs, so the start's own
* settling cancels. Compare rise and overshoot with loop_linear.sp.
* The edge is read mid-hold: near the sampling instant the switch's load on
* the tank's 100 ohm moves its zero crossing by about 0.4 ps.

.include ../../build/header/tt.spice
.include ../../benches/behavioural/bias.spice
.include ../../benches/behavioural/refbuf.spice
.include ../../benches/behavioural/vco.spice
.include ../../benches/behavioural/sampler.spice
.include ../../benches/behavioural/pump.spice
.include ../../benches/behavioural/lpf.spice

* start and timing
.param  f0      = 6.4g
.param  fref    = 200meg
.param  tsample = 3.5580n                   $ first fall of clk_s through vdd/2
.param  error0  = 0.068                     $ on the lock point, rad
.param  turn    = 6.283185307179586
.param  phase0  = {turn/2 - error0 - turn*f0*tsample}
.param  delay   = 5p                        $ reference phase step
.param  tstep   = 300n                      $ both references low here

* supply and reference
V1      vdd     0       {vdd}
Vearly  early   0       pulse(0 {vdd} 1n 100p 100p {0.5/fref - 100p} {1/fref})
Vlate   late    0       pulse(0 {vdd} {1n + delay} 100p 100p {0.5/fref - 100p} {1/fref})
Bref    refsrc  0       V = time < tstep ? v(early) : v(late)
Rref    refsrc  refin   50

* loop
Xbias    vdd vmid lvl ib_vco ib_pump ib_divq ib_qbuf ib_div2 ib_div2d ib_obuf vdd 0
+        bias
Xrefbuf  refin vdd clk_s clk_sb equalise pgate ref200 vdd 0
+        refbuf
Xvco     outp outn vctrl 0 0 0 0 0 vdd 0 0 0 0 0 vdd ib_vco vdd 0
+        vco f0={f0} phase0={phase0}
Xsampler outp outn clk_s clk_sb equalise vsp vsn vdd 0
+        sampler
Xpump    vsp vsn pgate 0 0 vdd ib_pump vctrl vdd 0
+        pump
Xlpf     vctrl 0 vmid vdd 0
+        lpf

.ic v(vctrl)=0.6 v(xlpf.c1)=0.6
.option method=trap
.tran 1p 700n 0 3p

.control
let cycles = 140

* run 1 without the step, run 2 with it; each keeps the time of the VCO's
* falling edge 1 ns into the hold, where the sampler's load stands still
let run = 1
while run le 2
  if run eq 1
    alterparam tstep=1
  else
    alterparam tstep=300n
  end
  reset
  tran 1p 700n 0 3p
  let vd    = v(outp) - v(outn)
  let edge  = vector(cycles)
  let tsamp = vector(cycles)
  let k = 1
  while k le cycles
    meas tran ts when v(clk_s)=0.6 fall=$&k
    let from = 3.558n + (k - 1)*5n + 1n
    meas tran tc trig at=$&from targ vd val=0 fall=1 td=$&from
    let tsamp[k-1] = ts
    let edge[k-1]  = tc
    let k = k + 1
  end
  if run eq 1
    set without = $curplot
  else
    set with = $curplot
  end
  let run = run + 1
end

* VCO edge delay after the step, normalised to the 5 ps step
let shift    = {$with}.edge - {$without}.edge
let response = shift/5e-12
echo "cycle  sample_ns  response"
let k = 58
while k lt cycles
  let s = tsamp[k]*1e9
  let r = response[k]
  echo "$&k  $&s  $&r"
  let k = k + 2
end

* rise 10 to 90 %, overshoot, interpolated between samples
let t10 = 0
let t90 = 0
let k = 61
while k lt cycles
  let a = response[k-1]
  let b = response[k]
  if (t10 eq 0) & (a lt 0.1) & (b ge 0.1)
    let t10 = tsamp[k-1] + (0.1 - a)/(b - a)*(tsamp[k] - tsamp[k-1])
  end
  if (t90 eq 0) & (a lt 0.9) & (b ge 0.9)
    let t90 = tsamp[k-1] + (0.9 - a)/(b - a)*(tsamp[k] - tsamp[k-1])
  end
  let k = k + 1
end
let rise_ns       = (t90 - t10)*1e9
let overshoot_pct = (maximum(response) - 1)*100
let final         = response[cycles-1]
echo "rise_10_90_ns   $&rise_ns"
echo "overshoot_pct   $&overshoot_pct"
echo "response_700ns  $&final"
rusage all
.endc
.end
