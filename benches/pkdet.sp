* pkdet.sp  pkdet's trip on a tank-like sine whose amplitude ramps through it
* ----------------------------------------------------------------------------
* A 6.4 GHz sine a side about vdd, behind 50 ohm, holds its amplitude at
* the ramp's start for 20 ns (the hold nodes, the gate bias and the preamp
* settle) and then rises 2 mV a logic clock through the trip; lvl is
* 0.957 vdd, bias.spice's divider, through its Thevenin resistance. The
* logic clock (100 MHz through 50 ohm, rising at 5 ns + k 10 ns) clocks the
* comparator; each edge's amplitude and cmp 2 ns after it are printed as a
* table (the run ends 5 ns after the ramp, at 385 ns), from which
* benches/pkdetmeas.py takes the trip: the amplitude at the first edge with
* cmp high that stays high. The ramp spans 0.15 vdd +- 36 mV, the nominal
* trip (0.144 to 0.151 vdd over the corners) plus six times its spread over
* mismatch. Read 2 mV a period, the trip comes 1.5 mV above a ramp of 1 mV
* a period (177 against 175.5 mV at tt: pk and the preamplifier lag a
* rising swing), alike in every sample. Largest step 6 ps, 26 a cycle: the
* trip at tt is the same as at 4 ps for two thirds of the CPU (30 against
* 45 s, design-time runs). An AC source in the first side's feed gives the
* load on the tank at rest.
* ----------------------------------------------------------------------------
* signoff supplies the corner, the seed and the cells:
*   signoff sim signoff/pesspll.toml pkdet --corner tt [--samples 20]

.param fosc   = 6.4g
.param ratio  = 0.957                $ lvl / vdd, bias.spice's divider
.param a_lo   = {0.15*vdd - 0.036}   $ ramp's start, V a side
.param a_step = 0.002                $ V a clock period
.param edges  = 36                   $ clock periods of ramp
.param t_ramp = 20n                  $ start of the ramp, halfway between edges

V1    vdd   0     {vdd}

* 100 MHz logic clock through 50 ohm, rising at 5 ns + k 10 ns
Vclk  clks  0     PULSE(0 {vdd} 5n 30p 30p 4.97n 10n)
Rclk  clks  clk   50

* tank: centre vdd, amplitude a side from amp, 50 ohm a side
Vamp  amp   0     PWL(0 {a_lo} {t_ramp} {a_lo} {t_ramp + edges*10n} {a_lo + edges*a_step})
Btp   tp    0     V = v(vdd) + v(amp)*sin(2*pi*fosc*time)
Btn   tn    0     V = v(vdd) - v(amp)*sin(2*pi*fosc*time)
Vac   tp    tpa   DC 0 AC 1
Rtp   tpa   outp  50
Rtn   tn    outn  50

* lvl as 0.957 vdd through the divider's 0.87 kohm, with its 150 fF
Blvl  lvls  0     V = {ratio}*v(vdd)
Rlvl  lvls  lvl   870
Clvl  lvl   0     150f

Xdut  outp  outn  clk  lvl  cmp  vdd  0  pkdet
Ccmp  cmp   0     5f

.option method=trap
.control
* load a side at 6.4 GHz, tank at rest: Z = 1/I - 50 ohm
op
ac lin 1 6.4g 6.4g
let z = 1/i(vac) - 50
let tank_load_ff = 1/(2*pi*6.4e9*imag(z))*1e15
print tank_load_ff

tran 6p 385n 0 6p
* supply current over the ramp, the comparator's clocked current included
* (the operating point's is not it: there cmp's latch rests balanced)
meas tran ivdd avg i(v1) from=20n to=380n
let i_ua = -ivdd*1e6
print i_ua
let half = v(vdd)[0]/2
echo "pkdet_half $&half"
* every edge from the ramp's start: its time, the amplitude there and cmp
* 2 ns later (the decision is latched well within that)
* edges 1 (before the ramp) to 37 (the ramp's last, 36 periods on)
let first = 1
let last = 37
let k = first
while k le last
  let edge = 5e-9 + k*10e-9
  let read = edge + 2e-9
  meas tran ae find v(amp) at=$&edge
  meas tran qe find v(cmp) at=$&read
  echo "pkdet_edge $&k $&edge $&ae $&qe"
  let k = k + 1
end
.endc
.end
