* ----------------------------------------------------------------------------
* pkdet.sp  peak detector decision and threshold on a tank-like sine
* ----------------------------------------------------------------------------
* Run from the top after make headers: SPICE_USERINIT_DIR=build/spice ngspice -b benches/pkdet.sp
* 0-100 ns 0.25 V a side, 100-200 ns 0.35 V, 200-500 ns a ramp 0.25 -> 0.35 V.
.include ../build/header/tt.spice
.include ../circuits/cmp.spice
.include ../circuits/pkdet.spice
.include ../circuits/wires.spice

.param ratio = 0.893
.param fosc  = 6.4g

V1    vdd   0     {vdd}

* 100 MHz logic clock through 50 ohm
Vclk  clks  0     PULSE(0 {vdd} 5n 30p 30p 4.97n 10n)
Rclk  clks  clk   50

* tank: centre vdd, amplitude a side from amp, 50 ohm a side
Vamp  amp   0     PWL(0,0.25 100n,0.25 100.1n,0.35 200n,0.35 200.1n,0.25 500n,0.35)
Btp   tp    0     V = v(vdd) + v(amp)*sin(2*pi*fosc*time)
Btn   tn    0     V = v(vdd) - v(amp)*sin(2*pi*fosc*time)
Rtp   tp    outp  50
Rtn   tn    outn  50

* lvl as a ratio of vdd from a 10 kohm source
Blvl  lvls  0     V = {ratio}*v(vdd)
Rlvl  lvls  lvl   10k

Xdut  outp  outn  clk  lvl  cmp  vdd  0  pkdet
Ccmp  cmp   0     5f

* load on one tank side, at 6.4 GHz, tank at rest
Vac   acp   0     DC {vdd} AC 1
Vacn  acn   0     {vdd}
Vlac  lac   0     {ratio*vdd}
Vclo  clo   0     0
Xac   acp   acn   clo  lac  cac  vdd  0  pkdet

.option method=trap
.tran 3p 500n 0 3p

.control
run
meas tran cmp_at_025  find v(cmp) at=99n
meas tran cmp_at_035  find v(cmp) at=199n
meas tran amp_trip    find v(amp) when v(cmp)=0.6 rise=1 td=215n
meas tran ivdd        avg i(V1) from=20n to=100n
let threshold_mv = amp_trip*1e3
let power_uw = -ivdd*1.2e6
print threshold_mv power_uw
ac lin 1 6.4g 6.4g
let tank_load_ff = -imag(i(vac))/(2*pi*6.4e9)*1e15
print tank_load_ff
.endc
.end
