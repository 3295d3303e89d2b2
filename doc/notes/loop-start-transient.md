# loop: the model comparison started inside the blocks' own start-up

model_agreement read 37.9 %, 88.2 % and 34.7 % at tt, slow and fast in the
sign-off run of commit c113292, against 20 %.

What the closed run does (loop bench at slow, schematic; the same deck as
that sign-off run, phase and held voltage at each sampling instant, vctrl
less C1 4 ns after it): the run starts at 0 s with every block at its
operating point and the tank kicked 50 mV apart; its amplitude reaches 214
mV a side within 10 ns. At the first instants the phase error is -0.18 rad
and the held voltage +39 to +48 mV, which asks for a faster VCO, yet vctrl
sits 6 to 20 mV below C1 over the first three periods, so the error grows
to -0.30 rad by 24 ns; from the fifth period on vctrl sits 3 to 4 mV above
C1 and the error decays. Which block drives vctrl down at the start (the
pump's own start, or the varactors' charge as the amplitude builds on a
0.43 pF C2) was not run apart.

The model has no such start, and it was started with the reference step
alone, while the transistors' C1 also starts 1.8 mV from where it settles.
From the same start the model decays at once, and the two trajectories
differed by 88 % of the step at slow.

Fix (benches/loop.py model_agreement): both responses start at the first
sampling instant after 20 ns, from the phase and the C1 that the
transistors have there, each measured from its own final value; the model
takes the phase as its reference step and the C1 displacement on C1 and C2
(model/scenarios.sv, +step_dv). At slow that reads 14.8 % (the closed run of
a design-time loop bench at slow, commit 244096e's deck, with the model's
parameters from the same run). Started at 0 s with the C1 displacement alone
it read 76 %. The sign-off run of commit 403f2af reads 11.6, 14.8 and 12.9 %
at tt, slow and fast (loop bench, schematic against the model).

What is left: the model decays faster than the transistors (at slow, -0.084
rad against -0.044 rad 100 ns after the start), so its loop gain at that
corner reads high, or the transistors' slow pole holds more of the step.
