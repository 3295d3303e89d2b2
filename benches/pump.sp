* ----------------------------------------------------------------------------
* pump.sp  pump offset, Gm and saturation over the control window
* ----------------------------------------------------------------------------
* Gate held open, bias's own ib_pump, output held at vctrl, vsp swept about the hold caps'
* common mode with vsn fixed (as the model bench sweeps it). At each vctrl:
* the output current at zero input (offset), Gm at zero input, and the
* current's rise and fall to +-0.45 V. Then each helper alone at vmid.
* Positive current leaves the pump into vctrl.
* vctrl runs over the lock range (vmid +- 0.1 V) and to the window's ends.
* A second pump, gated by refbuf into the filter from vmid as in the loop,
* gives the charge per reference period at held inputs of +0.1, -0.1 and
* 0 V: the effective on-time (charge difference over Gm times 0.2 V) and
* the offset with the switching in it (charge at zero over the on-time).
* Other corners: include slow.spice or fast.spice instead of tt.spice.
* ----------------------------------------------------------------------------
.include ../build/header/tt.spice
.include ../circuits/wires.spice
.include ../circuits/bias.spice
.include ../circuits/refbuf.spice
.include ../circuits/lpf.spice
.include ../circuits/pump.spice

.param common=0.32 vd=0 vout=0.6 upon=0 dnon=0
V1    vdd  0    {vdd}
Vp    vsp  0    {common + vd/2}
Vn    vsn  0    {common - vd/2}
Vg    pg   0    {vdd}
Ven   en   0    {vdd}
Vup   up   0    {vdd*upon}
Vdn   dn   0    {vdd*dnon}
Vo    out  0    {vout}
Xbias en vmid lvl ib_vco ib ib_divq ib_qbuf ib_div2 ib_div2d ib_obuf vdd 0 bias
X1    vsp vsn pg up dn en ib out vdd 0 pump

* gated pump into the filter; its bias is a second copy, as in the loop
Vlo   lo   0    0
Vsrc  src  0    PWL(0 {vdd/2} 0.95n {vdd/2} 1.05n {vdd} 3.45n {vdd} 3.55n 0 5.95n 0 6.05n {vdd}) r=1.05n
Rsrc  src  refin 50
Xbias2 en vmid2 lvl2 ib_vco2 ib2 ib_divq2 ib_qbuf2 ib_div22 ib_div2d2 ib_obuf2 vdd 0 bias
Xref  refin en clk_s clk_sb eq pgate ref200 vdd 0 refbuf
X2    vsp vsn pgate lo lo en ib2 gated vdd 0 pump
Vg2   gated vctrl 0
Xlpf  vctrl lo vmid2 vdd 0 lpf
.ic v(vctrl)={vdd/2} v(xlpf.c1)={vdd/2}
.option method=trap

.control
* the lock range's points; vectors stay with their run's plot, so values
* that later runs need are kept as variables. A figure that a run could not
* give counts as a failure, and the deck then exits with 1.
set failures = 0
op
let vmid = v(vmid)
let p1 = vmid - 0.1
let p2 = vmid - 0.05
let p4 = vmid + 0.05
let p5 = vmid + 0.1
set p1 = "$&p1"
set p2 = "$&p2"
set p3 = "$&vmid"
set p4 = "$&p4"
set p5 = "$&p5"
set worst = 0
set gm_vmid = 0

echo "vctrl_v  offset_ua  gm_us  sat_high_ua  sat_low_ua"
foreach vo $p1 $p2 $p3 $p4 $p5 0.3 0.9
  alterparam vout = $vo
  reset
  dc Vp -0.13 0.77 0.002
  let iout = i(Vo)
  let gm = deriv(iout)
  let i0 = 1
  let g0 = 0
  meas dc i0 find iout when v(vsp)=0.32
  meas dc g0 find gm when v(vsp)=0.32
  if (abs(i0) ge 1e-3) | (g0 le 1e-7) | (length(iout) ne 451)
    let count = $failures + 1
    set failures = "$&count"
    echo "pump bench: no Gm or offset at vctrl $vo V"
  else
    let ihigh = iout[length(iout) - 1]
    let ilow = iout[0]
    let offset_ua = i0*1e6
    let gm_us = g0*1e6
    let high_ua = (ihigh - i0)*1e6
    let low_ua = (i0 - ilow)*1e6
    echo "$vo  $&offset_ua  $&gm_us  $&high_ua  $&low_ua"
    if $vo eq $p3
      set gm_vmid = "$&g0"
    end
    let inside = (abs($vo - $p3) lt 0.11) & (abs(offset_ua) gt $worst)
    if inside
      let worst = abs(offset_ua)
      set worst = "$&worst"
    end
  end
end
echo "lock_range_offset_ua = $worst"

* helpers alone at vmid, inputs equal
alterparam vout = $p3
alterparam upon = 1
reset
op
let up_ua = i(Vo)*1e6
echo "helper_up_ua = $&up_ua"
alterparam upon = 0
alterparam dnon = 1
reset
op
let down_ua = i(Vo)*1e6
echo "helper_down_ua = $&down_ua"

* gated runs: charge per period over the 4th and 5th periods
alterparam upon = 0
alterparam dnon = 0
foreach input 0.1 -0.1 0
  alterparam vd = $input
  reset
  tran 2p 31n 0 5p
  let half = mean(v(vdd))/2
  let from = 0
  let to = 0
  let charge = 1
  meas tran from when v(clk_s)=$&half fall=4
  meas tran to when v(clk_s)=$&half fall=6
  meas tran charge integ i(Vg2) from=$&from to=$&to
  if (to le from) | (abs(charge) ge 1e-12)
    let count = $failures + 1
    set failures = "$&count"
    echo "pump bench: no charge at $input V"
  end
  let fc = charge/2*1e15
  set charge_$input = "$&fc"
  echo "input $input V: charge_fc = $&fc"
end
let on_ns = ($charge_0.1 - $charge_-0.1)*1e-15/(0.2*max($gm_vmid, 1e-9))*1e9
if (on_ns le 0.5) | (on_ns ge 10)
  let count = $failures + 1
  set failures = "$&count"
  echo "pump bench: no on-time ($&on_ns ns)"
else
  let switched_ua = $charge_0*1e-15/(on_ns*1e-9)*1e6
  echo "on_time_ns = $&on_ns"
  echo "switched_offset_ua = $&switched_ua"
end
if $failures gt 0
  echo "pump bench: $failures figures missing"
  quit 1
end
.endc
.end
