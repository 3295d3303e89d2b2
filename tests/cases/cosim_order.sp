* cosim_order.sp  d_cosim with a known pattern: five inputs of unequal periods
Va      a    0    pulse(0 1.2 1n 50p 50p 3n 6n)
Vb      b    0    pulse(0 1.2 1n 50p 50p 4n 8n)
Vc      c    0    pulse(0 1.2 1n 50p 50p 5n 10n)
Vd      d    0    pulse(0 1.2 1n 50p 50p 6n 12n)
Ve      e    0    pulse(0 1.2 1n 50p 50p 7n 14n)
Ain     [a b c d e] [da db dc dd de] to_logic
Adut    [da db dc dd de] [d0 d1 d2 d3 d4 dh dl] dut
Aout    [d0 d1 d2 d3 d4 dh dl] [o0 o1 o2 o3 o4 oh ol] from_logic
.model to_logic adc_bridge(in_low=0.6 in_high=0.6 rise_delay=10p fall_delay=10p)
.model from_logic dac_bridge(out_low=0 out_high=1.2 t_rise=50p t_fall=50p)
.model dut d_cosim simulation="ivlng" sim_args=["cosim_order.vvp"] delay=100p
.tran 10p 60n
.control
run
set wr_singlescale
set wr_vecnames
wrdata cosim_order.txt v(a) v(b) v(c) v(d) v(e) v(o0) v(o1) v(o2) v(o3) v(o4) v(oh) v(ol)
.endc
.end
