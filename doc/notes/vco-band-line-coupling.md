# vco: the band lines followed the tank, 17 MHz off ideal sources

At the settling run's end the in-lock deck's tank ran 18.6 to 19.4 MHz
slow of the behavioural oscillator fitted to the model bench's oscillator
runs at the same band, tail and vctrl (tt; sign-off run of commit d00f2d9
and design-time runs of the loop bench at tt, schematic). Those runs drive
the codes from ideal sources; the in-lock deck, like the logic on the chip,
drives them from kit cells (sg13g2_tiehi and sg13g2_tielo).

Design-time runs of the whole deck at tt, band 22, tail 8, vctrl 0.611 V,
12 ns, frequency from the tank's falling crossings over 3 to 6 ns:

| codes driven by | tank |
|---|---|
| oscillator deck of the model bench, ideal sources | 6407.05 MHz |
| whole deck, tie cells on band and tail | 6389.70 MHz |
| whole deck, ideal sources on band and tail | 6406.48 MHz |
| whole deck, ideal sources on band only | 6406.48 MHz |
| whole deck, ideal sources on tail only | 6389.70 MHz |
| whole deck, tie cells, 0.2 pF on every code line | 6404.08 MHz |
| whole deck, tie cells, 0.4 pF on each band line | 6405.21 MHz |

Clocking pkdet with clk100, adding div2, div2d, tspc16 and iqsamp to the
oscillator deck, and enabling the pump each moved the tank by less than
0.7 MHz.

Cause: the bank switches (2 to 64 um wide) couple the tank's swing through
their gate-drain capacitance onto the band lines. From a cell's kilohms the
lines follow it, the switches' on-state changes, and the bank's
capacitance with it.

Fix: 0.4 pF from each band line to vss inside vco.spice, so that the
switches' gates hold still whatever drives them; 1.3 MHz is left against
ideal sources, a tenth of a band step. The tail lines need none.
