* ----------------------------------------------------------------------------
* lpf.sp  loop filter preset, leakage and impedance bench
* ----------------------------------------------------------------------------
* Runs at the corner of the included header. vmid is an ideal 0.6 V source
* behind rvmid, standing for the follower in bias; preset comes from logic
* through 1 k with 100 ps edges. Figures print as "lpf.<name> = <value>".

.include ../build/header/tt.spice
.include ../circuits/lpf.spice
.include ../circuits/wires.spice

.param rvmid=1 start=0.2 release=1 ac_drive=0 preset_at=1n

* supply, vmid, preset
V1       vdd      0        {vdd}
Vmid     vmid_ideal 0      0.6
Rvmid    vmid_ideal vmid   {rvmid}
Vpreset  preset_ideal 0    PWL(0 0 {preset_at} 0 {preset_at+100p} {vdd} {preset_at+100n} {vdd} {preset_at+100.1n} {vdd*(1-release)})
Rpreset  preset_ideal preset 1k

* pump output off: a 1 Tohm keeps in defined at DC; AC test current
Rdc      in       vmid     1T
Iac      0        in       DC 0 AC {ac_drive}

X1       in preset vmid vdd 0 lpf

.ic v(in)={start} v(x1.c1)={start}
.option method=trap
.control

* --- preset from 0.2 V: time to within 1 mV of vmid, ideal vmid and 200 ohm
foreach resistance 1 200
  alterparam rvmid=$resistance
  alterparam start=0.2
  alterparam release=0
  reset
  tran 100p 100n 0 100p
  meas tran t_in when v(in)=0.599 rise=last
  meas tran t_c1 when v(x1.c1)=0.599 rise=last
  let in_settle_ns = (t_in - 1n)*1e9
  let c1_settle_ns = (t_c1 - 1n)*1e9
  echo "lpf.preset_r{$resistance}.in_settle_ns = $&in_settle_ns"
  echo "lpf.preset_r{$resistance}.c1_settle_ns = $&c1_settle_ns"
end

* --- preset released at vmid: the step the switches leave on in
alterparam rvmid=1
alterparam start=0.6
alterparam release=1
reset
tran 100p 300n 0 100p
meas tran v_before find v(in) at=100n
meas tran v_after  find v(in) at=300n
let release_step_mv = (v_after - v_before)*1e3
echo "lpf.release_step_mv = $&release_step_mv"

* --- open switches: drift of in over 1 us from 0.9 V and from 0.3 V
alterparam preset_at=10u
foreach level 0.9 0.3
  alterparam start=$level
  reset
  tran 1n 1u 0 1n
  meas tran v0 find v(in) at=10n
  meas tran v1 find v(in) at=1u
  let drift_mv = (v1 - v0)*1e3
  echo "lpf.leak_{$level}v.drift_mv_per_us = $&drift_mv"
end

* --- impedance: zero from v(c1)/v(in) = 1 / (1 + s R1 C1), C from |Z|
alterparam start=0.6
alterparam ac_drive=1
reset
ac dec 100 1k 10g
let z = mag(v(in))
let ratio = mag(v(x1.c1)/v(in))
meas ac f_zero when ratio=0.7071068 fall=1
meas ac z_low  find z at=1k
meas ac z_high find z at=1g
let c_total = 1/(2*pi*1e3*z_low)
let c2 = 1/(2*pi*1e9*z_high)
let c1 = c_total - c2
let r1 = 1/(2*pi*f_zero*c1)
let f_pole = (c1 + c2)/(2*pi*r1*c1*c2)
let zero_khz = f_zero/1e3
let pole_mhz = f_pole/1e6
let r1_kohm = r1/1e3
let c1_pf = c1*1e12
let c2_pf = c2*1e12
echo "lpf.zero_khz = $&zero_khz"
echo "lpf.pole_mhz = $&pole_mhz"
echo "lpf.r1_kohm = $&r1_kohm"
echo "lpf.c1_pf = $&c1_pf"
echo "lpf.c2_pf = $&c2_pf"
.endc
.end
