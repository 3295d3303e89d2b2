# lpf: preset too slow at the slow corner

A 24 um transmission gate on c1 settled 30 pF to within 1 mV of vmid in 37 ns
at tt but 82 ns at slow (1.14 V, 105 C): at mid rail both devices have only
about 0.1 V of overdrive and Ron roughly doubles. The gate is now 48 um a side,
42 ns at slow. The follower driving vmid adds its output resistance to Ron:
200 ohm of it costs about 35 ns.
