* ----------------------------------------------------------------------------
* tankreg.sp  centre-tap regulation over a tail-current step
* ----------------------------------------------------------------------------
* Run from the top after make headers: SPICE_USERINIT_DIR=build/spice ngspice -b benches/tankreg.sp
* (tt; for slow and fast, a copy under build/ with the corner's header).
* The tap's load is the oscillator's DC current: off (standby) to 1 us, a
* step to 0.5 mA, to 2.5 mA at 3 us, back to 0.5 mA at 5 us, off at 7 us, with
* the tank's 2f pulses (2 mA peaks at 12.8 GHz) left to the tap capacitor.
* Prints vct against its target 0.72 vdd, its largest departure after each
* step, the pass device's gate and the standby level.
.include ../build/header/tt.spice
.include ../circuits/tankreg.spice

V1    vdd  0    {vdd}
Ven   en   0    {vdd}
Iib   vdd  ib   20u
Iload vct  0    PWL(0 0 1u 0 1.01u 0.5m 3u 0.5m 3.01u 2.5m 5u 2.5m 5.01u 0.5m 7u 0.5m 7.01u 0)
Xreg  vct  en   ib  vdd 0 tankreg
.option method=trap

.control
tran 1n 9u 0 2n
let target = 0.72*v(vdd)
meas tran v_standby avg v(vct) from=0.8u to=1u
meas tran v_05 avg v(vct) from=2.8u to=3u
meas tran v_25 avg v(vct) from=4.8u to=5u
meas tran v_off avg v(vct) from=8.8u to=9u
meas tran dip_up min v(vct) from=3u to=5u
meas tran peak_dn max v(vct) from=5u to=7u
meas tran pg_25 avg v(xreg.pg) from=4.8u to=5u
meas tran peak_off max v(vct) from=7u to=9u
let t0 = target[0]
print t0
let reg_static = v_25 - v_05
let dev_up = dip_up - v_05
let dev_dn = peak_dn - v_25
print reg_static dev_up dev_dn
.endc
.end
