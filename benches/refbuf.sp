* ----------------------------------------------------------------------------
* refbuf.sp  refbuf phases, thresholds and reference-loss bench
* ----------------------------------------------------------------------------
* Runs at the corner of the included header. refin comes through 50 ohm;
* each output carries its next stage as a capacitor. Figures print as
* "refbuf.<name> = <value>"; times in ps, levels in mV, power in mW.

.include ../build/header/tt.spice
.include ../circuits/refbuf.spice
.include ../circuits/wires.spice

* source selection
.param square=1 sine=0 slow=0 hold=0 enable={vdd}

* supply and enable
V1       vdd      0        {vdd}
Ven      en       0        {enable}

* reference: 200 MHz square with 100 ps edges, starting at mid level so the
* coupling starts settled; 200 MHz sine of 0.4 V peak; 5 MHz sine for the
* thresholds; held at 0 V with seeded noise for the reference-loss run
Vsquare  wave_square 0 PWL(0 0.6 0.95n 0.6 1.05n 1.2 3.45n 1.2 3.55n 0 5.95n 0 6.05n 1.2) r=1.05n
Vsine    wave_sine   0 SIN(0.6 0.4 200meg)
Vslow    wave_slow   0 SIN(0.6 0.25 5meg)
Bsource  source   0        V = {square}*v(wave_square) + {sine}*v(wave_sine) + {slow}*v(wave_slow) + {hold}*v(wave_hold)
Rsource  source   refin    50

* block and its loads: sampler switches, dummies, eq switches, pump, logic
X1       refin en clk_s clk_sb equalize pgate ref200 vdd 0 refbuf
Cclk_s   clk_s    0        25f
Cclk_sb  clk_sb   0        25f
Cequal   equalize 0        10f
Cpgate   pgate    0        10f
Cref200  ref200   0        10f

* seeded noise: Gaussian, sigma 5 mV, a new value each 100 ps; trrandom
* repeats from the header's seed
Vhold    wave_hold 0 dc 0 trrandom(2 100p 0 5m 0)

.option method=trap
.control
set wr_singlescale

* --- 200 MHz square and sine: phase widths, guards, edge, delay, power
foreach run 1 2
  if $run = 1
    set kind = square
    alterparam square=1
    alterparam sine=0
  else
    set kind = sine
    alterparam square=0
    alterparam sine=1
  end
  alterparam slow=0
  alterparam hold=0
  reset
  tran 10p 60n
  let half = mean(v(vdd))/2
  let high = mean(v(vdd))*0.9
  let low = mean(v(vdd))*0.1
  meas tran ref_fall  when v(refin)=0.6     fall=1 td=40n
  meas tran s_rise    when v(clk_s)=$&half  rise=1 td=40n
  meas tran s_fall    when v(clk_s)=$&half  fall=1 td=40n
  meas tran s_rise2   when v(clk_s)=$&half  rise=2 td=40n
  meas tran s_90      when v(clk_s)=$&high  fall=1 td=40n
  meas tran s_10      when v(clk_s)=$&low   fall=1 td=40n
  meas tran sb_rise   when v(clk_sb)=$&half rise=1 td=40n
  meas tran e_rise    when v(equalize)=$&half rise=1 td=40n
  meas tran e_fall    when v(equalize)=$&half fall=1 td=40n
  meas tran g_fall    when v(pgate)=$&half  fall=1 td=40n
  meas tran g_rise    when v(pgate)=$&half  rise=1 td=40n
  meas tran g_fall2   when v(pgate)=$&half  fall=2 td=40n
  meas tran p_rise    when v(x1.ref_p)=$&half rise=1 td=40n
  meas tran l_rise    when v(x1.late_p)=$&half rise=1 td=40n
  meas tran supply    avg i(V1) from=40n to=60n
  let clk_s_high_ps   = (s_fall - s_rise)*1e12
  let eq_high_ps      = (e_fall - e_rise)*1e12
  let pgate_high_ps   = (g_fall2 - g_rise)*1e12
  let guard_eq_clk_s_ps    = (s_rise - e_fall)*1e12
  let guard_clk_s_pgate_ps = (g_rise - s_fall)*1e12
  let guard_pgate_clk_s_ps = (s_rise2 - g_fall2)*1e12
  let delay_d_ps      = (l_rise - p_rise)*1e12
  let clk_s_fall_ps   = (s_10 - s_90)*1e12
  let refin_to_clk_s_fall_ps = (s_fall - ref_fall)*1e12
  let clk_sb_skew_ps  = (sb_rise - s_fall)*1e12
  let power_mw        = -supply*mean(v(vdd))*1e3
  echo "refbuf.{$kind}.clk_s_high_ps = $&clk_s_high_ps"
  echo "refbuf.{$kind}.eq_high_ps = $&eq_high_ps"
  echo "refbuf.{$kind}.pgate_high_ps = $&pgate_high_ps"
  echo "refbuf.{$kind}.guard_eq_clk_s_ps = $&guard_eq_clk_s_ps"
  echo "refbuf.{$kind}.guard_clk_s_pgate_ps = $&guard_clk_s_pgate_ps"
  echo "refbuf.{$kind}.guard_pgate_clk_s_ps = $&guard_pgate_clk_s_ps"
  echo "refbuf.{$kind}.delay_d_ps = $&delay_d_ps"
  echo "refbuf.{$kind}.clk_s_fall_ps = $&clk_s_fall_ps"
  echo "refbuf.{$kind}.refin_to_clk_s_fall_ps = $&refin_to_clk_s_fall_ps"
  echo "refbuf.{$kind}.clk_sb_skew_ps = $&clk_sb_skew_ps"
  echo "refbuf.{$kind}.power_mw = $&power_mw"
end

* --- thresholds: 5 MHz sine, read at the latch's crossing
alterparam square=0
alterparam sine=0
alterparam slow=1
alterparam hold=0
reset
tran 100p 800n 0 100p
let input = v(x1.sense) - v(x1.level)
let latch = v(x1.first_p) - v(x1.first_n)
meas tran t_up   when latch=0 rise=last
meas tran t_down when latch=0 fall=last
meas tran v_up   find input at=t_up
meas tran v_down find input at=t_down
meas tran rest   find v(x1.bias_high) at=0
meas tran centre find v(x1.bias_low) at=0
let offset_mv     = (rest - centre - (v_up + v_down)/2)*1e3
let hysteresis_mv = (v_up - v_down)*1e3
let margin_mv     = (rest - centre - v_down)*1e3
echo "refbuf.offset_mv = $&offset_mv"
echo "refbuf.hysteresis_mv = $&hysteresis_mv"
echo "refbuf.rest_margin_mv = $&margin_mv"

* --- reference held at 0 V with noise: edges on every output must be 0
alterparam slow=0
alterparam hold=1
reset
tran 100p 1u 0 100p
let edges = 0
foreach node clk_s clk_sb equalize pgate ref200
  let wave = v($node)
  let half = mean(v(vdd))/2
  let count = 0
  if vecmax(wave) > half & vecmin(wave) < half
    let k = 1
    let points = length(wave)
    while k < points
      if (wave[k] - half)*(wave[k-1] - half) < 0
        let count = count + 1
      end
      let k = k + 1
    end
  end
  let swing_mv = (vecmax(wave) - vecmin(wave))*1e3
  let edges = edges + count
  echo "refbuf.hold.{$node}_edges = $&count"
  let level = wave[length(wave)-1]
  echo "refbuf.hold.{$node}_swing_mv = $&swing_mv"
  echo "refbuf.hold.{$node}_v = $&level"
end
echo "refbuf.edges = $&edges"

* --- disabled: static supply current and resting levels
alterparam hold=0
alterparam square=1
alterparam enable=0
reset
tran 10p 20n
meas tran supply avg i(V1) from=10n to=20n
let off_current_na = -supply*1e9
echo "refbuf.off.current_na = $&off_current_na"
foreach node clk_s clk_sb equalize pgate ref200
  let level = v($node)[length(v($node))-1]
  echo "refbuf.off.{$node}_v = $&level"
end
.endc
.end
