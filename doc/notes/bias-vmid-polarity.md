# bias: vmid buffer with positive feedback

The first vmid buffer fed vmid back to the input on the side of the output
stage's gate, so the loop was positive and vmid sat at 0 V.

Fix: vmid goes to the diode side of the first stage; vmid reads 0.609 V at tt,
0.581 V at slow and 0.637 V at fast (operating point).
