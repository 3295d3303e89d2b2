# obuf: input pair in triode at the slow corner

At slow (ss, 1.14 V, 105 C, resistors wcs) the differential swing drops to
241 mV peak to peak and the shortest pulse around park to 38 ps. The bias
point moves the wrong way on every count: the ib pin rises to 0.94 V (more
rppd, more diode voltage), the top steering devices need more gate-source
voltage at 105 C so their sources fall to 0.30-0.43 V, and the input pairs'
common source sits at 0.27 V: 0.03-0.15 V across the input pair, in triode,
with little gain left. Not fixed yet. Directions: set the gate bias from a
replica of the input pair and steering stack instead of a fixed rppd drop,
widen the steering devices, or lower the tail current with a larger load.
