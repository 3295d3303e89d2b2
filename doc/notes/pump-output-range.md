# pump: output cut off above 0.7 V

The first pump had a PMOS input pair with a one-mirror NMOS load, its output
taken from the second input device. With vctrl preset at 0.81 V (band 24 at
tt) that device had no drain-source voltage left, the mirror kept sinking the
first side's current, C1 discharged at about 1.6 uA, and the loop drifted
through the lock point without holding it.

Fix: both output devices are mirrors (an NMOS sink and a PMOS source), so the
output works from about 0.15 V to vdd - 0.15 V. benches/pump.sp reads Gm of
17 to 18 uS and an offset of +1.0 / +0.18 / -0.59 uA at 0.3 / 0.6 / 0.9 V.
The band is also now chosen for 6.4 GHz nearest vmid.
