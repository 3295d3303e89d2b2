# vco: no start-up in a symmetric simulation

With `uic` and a differential .ic on the tank, every other node started at 0 V.
The kick died out while the gate bias and the tail capacitor charged, and the
perfectly symmetric circuit then stayed balanced: no oscillation.

Fix: no `uic`. The operating point is solved with the tank's .ic held, so the
bias is settled at time 0 and the kick starts the oscillation. Every deck that
runs the oscillator does this.
