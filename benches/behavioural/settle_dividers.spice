* ----------------------------------------------------------------------------
* settle_dividers.spice  divider and iqsamp stand-ins for the settling run
* ----------------------------------------------------------------------------
* The oscillator's phase, 2 pi f_target time + phase0 + theta, divided by
* 64 gives cnt, and by 2 the quadrature pair that iqsamp samples on clk100's
* rise. Q lags I, so a fast oscillator walks the quadrants forward. Each
* divided phase is an analog sine, squared by a bridge; cnt, clk100 and the
* signs are digital nodes.

.subckt settle_dividers theta clk100 cnt sgn_i sgn_q vss
+ f_target=6.4g phase0=0 cnt_phase=0

* divided phases
Bcnt    cnt_a vss V = sin((2*pi*f_target*time + phase0 + v(theta,vss))/64 + cnt_phase)
Bi      i_a   vss V = sin((2*pi*f_target*time + phase0 + v(theta,vss))/2)
Bq      q_a   vss V = sin((2*pi*f_target*time + phase0 + v(theta,vss))/2 - pi/2)

* squaring and sampling
Asquare [cnt_a i_a q_a] [cnt i q] square
Ai      i clk100 null null sgn_i sgn_i_b sample
Aq      q clk100 null null sgn_q sgn_q_b sample
.model square adc_bridge(in_low=0 in_high=0 rise_delay=1p fall_delay=1p)
.model sample d_dff(clk_delay=50p set_delay=50p reset_delay=50p rise_delay=50p fall_delay=50p)
.ends settle_dividers
