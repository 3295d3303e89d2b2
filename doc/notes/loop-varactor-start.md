# loop bench: time step collapse at the start

A tank kick of 0.3 V a side (.ic) with vctrl at 0.9 V stopped the transient at
0.1 ns ("timestep too small", node vctrl). The varactor runs the kit's
non-quasi-static model (rfmode=1), and a gate-to-channel voltage near 0 V at
time 0 upset it.

Fix: a kick of 0.05 V a side. The oscillator reaches its amplitude within
2 ns from it.
