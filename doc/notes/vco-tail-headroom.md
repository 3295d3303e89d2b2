# vco: tail DAC in triode

The first cut biased the pair's gates at 0.55 vdd with a 24 um pair. The tail
node sat at 0.07 to 0.19 V, the DAC's mirrors ran in triode, code 14 gave
0.56 mA instead of 1.4 mA, and the oscillation died.

Fix: gate bias at 0.75 vdd and a 48 um pair. The tail node now sits near
0.35 V in oscillation and the DAC gives its code's current.
