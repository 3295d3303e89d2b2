* ----------------------------------------------------------------------------
* pump_track.sp  pump charge behind the real sampler at lock
* ----------------------------------------------------------------------------
* refbuf, sampler, pump, lpf, bias and wincmp as in the wincmp bench, with
* a 6.4 GHz tank stand-in at a fixed phase, so the held error repeats each
* period. At two phases 6 ps apart: the held error averaged over the pump
* window and the pump's charge per period; then a third run at the phase
* where the charge, taken as linear in the phase, is zero. The held error
* where the charge is zero (where the loop holds) comes from the third run
* and whichever of the first two has less charge, so the two points lie
* near the lock point whatever the corner's sampling delay, and the
* transfer's curvature far from it does not enter. Printed: lock_held_mv,
* the held offset; offset_fc, the charge at zero held error; fc_per_mv,
* the slope there. With amplitude 0.1 mV the first phase's charge is the
* offset without the tank's swing (the lock figures then mean nothing).
* Other corners: include slow.spice or fast.spice instead of tt.spice.
* ----------------------------------------------------------------------------
.include ../build/header/tt.spice
.include ../circuits/wires.spice
.include ../circuits/bias.spice
.include ../circuits/refbuf.spice
.include ../circuits/sampler.spice
.include ../circuits/pump.spice
.include ../circuits/lpf.spice
.include ../circuits/wincmp.spice

.param amplitude = 0.2
.param crossing  = 3.9068n

* supply and reference
V1       vdd    0      {vdd}
Vref     src    0      PWL(0 {vdd/2} 0.95n {vdd/2} 1.05n {vdd} 3.45n {vdd} 3.55n 0 5.95n 0 6.05n {vdd}) r=1.05n
Rref     src    refin  50

* tank stand-in: v(outp) - v(outn) falls through zero at crossing
Btp      tankp  0      V = {vdd} - {amplitude}*sin(2*pi*6.4g*(time - {crossing}))
Btn      tankn  0      V = {vdd} + {amplitude}*sin(2*pi*6.4g*(time - {crossing}))
Rtp      tankp  outp   100
Rtn      tankn  outn   100

* blocks; preset holds the filter at vmid
Xbias    vdd vmid lvl ib_vco ib_pump ib_divq ib_qbuf ib_div2 ib_div2d ib_obuf vdd 0
+        bias
Xrefbuf  refin vdd clk_s clk_sb equalize pgate ref200 vdd 0
+        refbuf
Xsampler outp outn clk_s clk_sb equalize vsp vsn vdd 0
+        sampler
Xpump    vsp vsn pgate 0 0 vdd ib_pump pout vdd 0
+        pump
Vm       pout   vctrl  0
Xlpf     vctrl vdd vmid vdd 0
+        lpf
Xwincmp  vsp vsn pgate settled vdd 0
+        wincmp
XMlp     sy settled vdd vdd sg13_lv_pmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMln     sy settled 0   0   sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
Cref200  ref200 0      10f

.option method=trap
.control
* first sampling instant; the held error is near zero where the tank
* crosses 13 to 24 ps before it (wincmp bench), so the two phases sit at
* 21 and 15 ps before it
tran 1p 8n 0 4p
let half = mean(v(vdd))/2
meas tran first when v(clk_s)=$&half fall=1
let phase1 = first - 21p
let phase2 = first - 15p
set phase1 = "$&phase1"
set phase2 = "$&phase2"

* held error over the pump window and charge, periods 4 and 5
foreach run 1 2 3
  if $run eq 1
    alterparam crossing = $phase1
  end
  if $run eq 2
    alterparam crossing = $phase2
  end
  if $run eq 3
    * the phase of zero charge, from the first two runs, kept within 30 ps
    let step = $charge_2 - $charge_1
    if abs(step) lt 1e-6
      echo "pump_track: the charge does not move with the phase"
      quit 1
    end
    let phase3 = $phase1 - $charge_1*($phase2 - $phase1)/step
    if phase3 gt $phase1 + 30p
      let phase3 = $phase1 + 30p
    end
    if phase3 lt $phase1 - 30p
      let phase3 = $phase1 - 30p
    end
    set phase3 = "$&phase3"
    alterparam crossing = $phase3
  end
  reset
  tran 1p 32n 0 4p
  let half = mean(v(vdd))/2
  let held = v(vsp) - v(vsn)
  let from = 0
  let to = 0
  let h1 = 1
  let h2 = 1
  meas tran from when v(clk_s)=$&half fall=4
  meas tran to when v(clk_s)=$&half fall=6
  let a = from + 0.2n
  let b = from + 2.5n
  let c = from + 5.2n
  let d = from + 7.5n
  meas tran h1 avg held from=$&a to=$&b
  meas tran h2 avg held from=$&c to=$&d
  meas tran q integ i(Vm) from=$&from to=$&to
  if (to le from) | (abs(h1) ge 0.5)
    echo "pump_track: run $run gave no figure"
    quit 1
  end
  let held_mv = (h1 + h2)/2*1e3
  let charge_fc = q/2*1e15
  set held_$run = "$&held_mv"
  set charge_$run = "$&charge_fc"
  echo "phase $run: held_mv = $&held_mv charge_fc = $&charge_fc"
end
* the third run and the nearer of the first two
let near = 1
if abs($charge_2) lt abs($charge_1)
  let near = 2
end
if near eq 1
  set held_n = $held_1
  set charge_n = $charge_1
else
  set held_n = $held_2
  set charge_n = $charge_2
end
if abs($held_3 - $held_n) lt 0.05
  echo "pump_track: the last two runs hold the same error"
  quit 1
end
let slope = ($charge_3 - $charge_n)/($held_3 - $held_n)
if slope le 0
  echo "pump_track: the charge does not rise with the held error"
  quit 1
end
let lock_mv = $held_3 - $charge_3/slope
let offset_fc = -lock_mv*slope
echo "fc_per_mv = $&slope"
echo "lock_held_mv = $&lock_mv"
echo "offset_fc = $&offset_fc"
.endc
.end
