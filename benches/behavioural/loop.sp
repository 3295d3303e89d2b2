* ----------------------------------------------------------------------------
* loop.sp  behavioural loop acquiring lock from a phase error
* ----------------------------------------------------------------------------
* The PLL closed on the behavioural blocks at tt. The VCO starts 0.3 rad late
* on the falling zero crossing of v(outp) - v(outn) at the first sampling
* instant, the stable lock point for positive gm and kvco: a late VCO holds
* a positive sample, the pump raises vctrl and the VCO catches up. The
* rising crossing repels; a start there slips to the falling one.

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
.param  error0  = 0.3                       $ VCO late, rad
.param  turn    = 6.283185307179586
.param  phase0  = {turn/2 - error0 - turn*f0*tsample}

* supply and reference
V1      vdd     0       {vdd}
Vref    refsrc  0       pulse(0 {vdd} 1n 100p 100p {0.5/fref - 100p} {1/fref})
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
.tran 1p 600n 0 3p

.control
set wr_singlescale
set wr_vecnames
run
wrdata loop.txt time v(outp) v(outn) v(clk_s) v(vctrl) v(xlpf.c1) i(v1)

* phase error at each sampling instant (clk_s falling through vdd/2): the
* falling zero crossing of v(outp) - v(outn) nearest to it, less its time,
* in ps, positive when the VCO is late. Taken as one trig-targ difference:
* absolute times from meas keep only seven digits, 0.1 ps at 600 ns.
let vd     = v(outp) - v(outn)
let cycles = 120
let error  = vector(cycles)
let tsamp  = vector(cycles)
let k = 1
while k le cycles
  meas tran ts when v(clk_s)=0.6 fall=$&k
  let from = ts - 78p
  meas tran dt trig v(clk_s) val=0.6 fall=$&k targ vd val=0 fall=1 td=$&from
  let tsamp[k-1] = ts
  let error[k-1] = dt*1e12
  let k = k + 1
end

* first and last cycles
echo "cycle  sample_ns  error_ps"
let k = 0
while k lt cycles
  if (k lt 8) | (k ge cycles - 4)
    let s = tsamp[k]*1e9
    let e = error[k]
    echo "$&k  $&s  $&e"
  end
  let k = k + 1
end

* final value, settling to 1 ps, ripple and drift over the last 20 cycles
let last   = error[cycles-20,cycles-1]
let final  = mean(last)
let ripple = maximum(last) - minimum(last)
let drift  = (error[cycles-1] - error[cycles-20])/19
let k = cycles - 1
while (k gt 0) & (abs(error[k] - final) le 1)
  let k = k - 1
end
let settle = tsamp[k+1]*1e9
echo "final_error_ps      $&final"
echo "ripple_pp_ps_last20 $&ripple"
echo "settle_1ps_ns       $&settle"
echo "drift_ps_per_cycle  $&drift"
let power = -mean(i(v1)*v(vdd))*1e3
echo "supply_power_mw     $&power"
rusage all
.endc
.end
