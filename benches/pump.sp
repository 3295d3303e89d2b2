* pump.sp  pump transconductance over the control window
* ----------------------------------------------------------------------------
* Gate held open, input swept differentially about the sampler's common
* mode, output held at three control voltages. Prints Gm at zero input, the
* output current at zero input (offset) and the current at +-0.3 V.
* ----------------------------------------------------------------------------
.include ../build/header/tt.spice
.include ../circuits/wires.spice
.include ../circuits/pump.spice

.param vcm=0.3 vd=0 vout=0.6
V1    vdd  0    {vdd}
Vp    vsp  0    {vcm + vd/2}
Vn    vsn  0    {vcm - vd/2}
Vg    pg   0    {vdd}
Ven   en   0    {vdd}
Vo    out  0    {vout}
Ib    vdd  ib   20u
X1    vsp vsn pg 0 0 en ib out vdd 0 pump

.control
foreach vo 0.3 0.6 0.9
  alterparam vout = $vo
  reset
  dc Vp 0.15 0.45 0.005
  let iout = i(Vo)
  let gm = deriv(iout)
  meas dc i0 find iout when v(vsp)=0.3
  meas dc gm0 find gm when v(vsp)=0.3
  meas dc ihigh find iout when v(vsp)=0.45
  let gm_us = gm0*1e6
  let offset_ua = i0*1e6
  let high_ua = ihigh*1e6
  echo "vout $vo V: gm_us = $&gm_us offset_ua = $&offset_ua high_ua = $&high_ua"
end
.endc
.end
