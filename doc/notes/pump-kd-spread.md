# pump: K_d spreads more over corners with the steered pump

The steered pump's charge flows for pgate's width, not for the switched
tails' memory, so K_d now carries refbuf's window spread (2.10 / 2.22 / about
2.3 ns at slow / tt / fast, against 3.35 / 3.41 / 3.37 ns before), and with
Rdeg cut to 27.4 kohm for 29 uS the pair's own gm sets some 60 % of 1/Gm
(Gm 25.4 uS at slow, 28.8 at tt). Model bench (schematic, design-time, this
pump): K_d 2.29 uA/rad at slow and 3.74 at fast, against 2.51 and 3.49 in the
sign-off run of commit 0285a9c; the lock range's high end reads 2.75 MHz at
slow and 7.05 MHz at fast (2.94 and 6.37 before; limit 3 to 6 MHz, a row
already open), relock_standby 1.961 us at slow (limit 2).

Attempt, not taken: 10 uA a side (tails 16 um by 1 um, mirrors and cascodes
twice as wide, Rdeg 38.5 kohm) put gm at some 42 % of 1/Gm: Gm times on-time
read 60.5 / 65.1 / 76.0 fC/V at slow / tt / fast (pump bench), about the old
pump's 62.6 / 67.5 / 74.5. But benches/pump_track.sp then held the loop at
+2.30 mV at tt and -8.6 mV at slow (-9.0 mV with 8 um tails), against -2.46
mV at slow for the 5 uA pump, so the slow corner's window offset came back
with the larger currents; it was not chased further in this change.

Still to do: a transconductor whose Gm is set by Rdeg with more margin (more
current with the mirrors re-sized for their 0.2 V drains at 10 uA), checked
by benches/pump_track.sp at slow before the model bench.
