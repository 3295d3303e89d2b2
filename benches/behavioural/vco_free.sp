* ----------------------------------------------------------------------------
* vco_free.sp  behavioural oscillator frequency over a 600 ns run
* ----------------------------------------------------------------------------
* Three free-running copies of vco.spice, each loaded by 20 fF a side:
* nominal, vctrl 0.1 V up (kvco) and band code one up (fstep). Each frequency
* is counted over 3800 cycles and compared with its equation.

.include ../../build/header/tt.spice
.include ../../benches/behavioural/vco.spice

V1      vdd     0       {vdd}
Vnom    vnom    0       0.6
Vup     vup     0       0.7

* nominal, kvco and band step
Xnom    outp_nom outn_nom vnom 0 0 0 0 0 vdd 0 0 0 0 0 vdd ib_nom vdd 0 vco
Xkvco   outp_kv  outn_kv  vup  0 0 0 0 0 vdd 0 0 0 0 0 vdd ib_kv  vdd 0 vco
Xband   outp_bd  outn_bd  vnom vdd 0 0 0 0 vdd 0 0 0 0 0 vdd ib_bd vdd 0 vco

* next-stage loads, estimated
Cp_nom  outp_nom 0 20f
Cn_nom  outn_nom 0 20f
Cp_kv   outp_kv  0 20f
Cn_kv   outn_kv  0 20f
Cp_bd   outp_bd  0 20f
Cn_bd   outn_bd  0 20f

.option method=trap
.tran 1p 600n 0 3p

.control
run
let vd_nom = v(outp_nom) - v(outn_nom)
let vd_kv  = v(outp_kv)  - v(outn_kv)
let vd_bd  = v(outp_bd)  - v(outn_bd)
* crossing times as offsets from fixed instants, for full precision
meas tran a_nom trig at=1.5n targ vd_nom val=0 rise=10
meas tran b_nom trig at=594n targ vd_nom val=0 rise=3810
meas tran a_kv  trig at=1.5n targ vd_kv  val=0 rise=10
meas tran b_kv  trig at=594n targ vd_kv  val=0 rise=3810
meas tran a_bd  trig at=1.5n targ vd_bd  val=0 rise=10
meas tran b_bd  trig at=594n targ vd_bd  val=0 rise=3810
let span_nom = 592.5n + b_nom - a_nom
let span_kv  = 592.5n + b_kv  - a_kv
let span_bd  = 592.5n + b_bd  - a_bd
let error_nom = (3800/span_nom)/6.4e9 - 1
let error_kv  = (3800/span_kv)/(6.4e9 + 7e6) - 1
let error_bd  = (3800/span_bd)/(6.4e9 + 20e6) - 1
echo "relative frequency error, nominal     $&error_nom"
echo "relative frequency error, vctrl 0.7 V $&error_kv"
echo "relative frequency error, code 33     $&error_bd"
.endc
.end
