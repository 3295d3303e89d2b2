* ----------------------------------------------------------------------------
* pump_track.sp  pump charge behind the real sampler at lock
* ----------------------------------------------------------------------------
* refbuf, sampler, pump, lpf, bias and wincmp as in the wincmp bench, with
* a 6.4 GHz tank stand-in at a fixed phase, so the held error repeats each
* period. At two phases 6 ps apart: the held error averaged over the pump
* window and the pump's charge per period, from which the held error where
* the charge is zero (where the loop holds) and the offset charge at zero
* held error. The pump's inputs swing with the tank while they track; with
* amplitude 0.1 mV the first phase's charge is the offset without that swing
* (the lock figures then mean nothing).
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
set failures = 0
tran 1p 8n 0 4p
let half = mean(v(vdd))/2
meas tran first when v(clk_s)=$&half fall=1
let phase1 = first - 21p
let phase2 = first - 15p
set phase1 = "$&phase1"
set phase2 = "$&phase2"

* held error over the pump window and charge, periods 4 and 5
foreach run 1 2
  if $run eq 1
    alterparam crossing = $phase1
  else
    alterparam crossing = $phase2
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
    let count = $failures + 1
    set failures = "$&count"
  end
  let held_mv = (h1 + h2)/2*1e3
  let charge_fc = q/2*1e15
  set held_$run = "$&held_mv"
  set charge_$run = "$&charge_fc"
  echo "phase $run: held_mv = $&held_mv charge_fc = $&charge_fc"
end
if $failures gt 0
  echo "pump_track: $failures runs gave no figure"
  quit 1
end
let slope = ($charge_2 - $charge_1)/($held_2 - $held_1)
if slope le 0
  echo "pump_track: the charge does not rise with the held error"
  quit 1
end
let lock_mv = $held_1 - $charge_1/slope
let offset_fc = -lock_mv*slope
echo "fc_per_mv = $&slope"
echo "lock_held_mv = $&lock_mv"
echo "offset_fc = $&offset_fc"
.endc
.end
