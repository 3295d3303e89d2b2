* ----------------------------------------------------------------------------
* wincmp.sp  window comparator thresholds and kickback on hold caps
* ----------------------------------------------------------------------------
* Run from the top after make headers: SPICE_USERINIT_DIR=build/spice ngspice -b benches/wincmp.sp
.include ../build/header/tt.spice
.include ../circuits/wincmp.spice
.include ../circuits/wires.spice
.param vcm = 0.4
V1    vdd   0     {vdd}
Vclk  clks  0     PULSE(0 {vdd} 5n 30p 30p 4.97n 10n)
Rclk  clks  clk   50
* threshold search: differential ramps 40 -> 80 mV over 40 cycles, then -40 -> -80
Vdif  dif   0     PWL(0,26m 400n,36m 800n,26m 800.1n,-26m 1200n,-36m)
Esp   sp    0     VOL = {vcm} + v(dif)
Esn   sn    0     VOL = {vcm} - v(dif)
Rp    sp    inp   1k
Rn    sn    inn   1k
Xdut  inp   inn   clk   settled  vdd  0  wincmp
Xs    settled y   vdd 0 invload
.subckt invload a y vdd vss
XMp y a vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMn y a vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
.ends
* kickback on 20 fF hold caps fed through 1 Mohm, 30 mV error
Vkp   kp    0     {vcm+0.015}
Vkn   kn    0     {vcm-0.015}
Rkp   kp    hp    1meg
Rkn   kn    hn    1meg
Chp   hp    0     20f
Chn   hn    0     20f
Xkick hp    hn    clk   sk  vdd  0  wincmp
* input capacitance with clk low
Vac   ain   0     DC {vcm} AC 1
Vacn  ainn  0     {vcm}
Vclo  clo   0     0
Xac   ain   ainn  clo   sac  vdd  0  wincmp
.ic v(hp)={vcm+0.015} v(hn)={vcm-0.015}
.option method=trap
.control
tran 5p 1200n 0 50p
meas tran thr_up  find v(dif) when v(xdut.above)=0.6 rise=1 td=20n
meas tran thr_dn  find v(dif) when v(xdut.above)=0.6 fall=1 td=420n
meas tran ivdd avg i(V1) from=5n to=795n
meas tran thr_lo find v(dif) when v(xdut.below)=0.6 rise=1 td=820n
let vdk = v(hp)-v(hn)
let vck = (v(hp)+v(hn))/2
meas tran dk_before find vdk at=14.9n
meas tran dk_after  find vdk at=16.5n
meas tran dk_rst    find vdk at=20.9n
meas tran pulse_w trig v(clk) val=0.6 td=14n rise=1 targ v(xdut.clkb) val=0.6 td=15n rise=1
meas tran ck_before find vck at=14.9n
meas tran ck_after  find vck at=15.1n
meas tran ck_rst    find vck at=20.9n
let threshold_up_mv = 2*thr_up*1e3
let threshold_dn_mv = 2*thr_dn*1e3
let threshold_lo_mv = 2*thr_lo*1e3
let kick_dm_net_mv = (dk_after-dk_before)*1e3
let kick_cm_clk_mv = (ck_after-ck_before)*1e3
let power_uw = -ivdd*1.2e6/3
print pulse_w threshold_up_mv threshold_dn_mv threshold_lo_mv kick_dm_net_mv kick_cm_clk_mv power_uw
ac lin 1 1G 1G
let cin_ff = -imag(i(vac))/(2*pi*1e9)*1e15
print cin_ff
.endc
.end
