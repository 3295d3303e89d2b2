# pump: the hold switches' charge stepped the gates' common mode

With the gates held (pump-steer-without-hold.md), benches/pump_track.sp at
tt first read -18.5 mV of held error, worse than the unheld pump.

Cause: each 0.3 um hold switch leaves about 0.3 fC of channel charge and
edge coupling on its gate when it opens, 80 mV on the gate's few fF. The
next window then opened with a common-mode step of about 100 mV on the
pair's gates; through the pair's source nodes and the unequal mirror paths
that step came out as about 1 uA for a nanosecond, in the window.

Fix: half-size dummy switches on the gates, driven by pgd = not pg, which
rises after pg falls, take that charge back. The held level then stays
within a few mV of the sampled one, and the offset charge per period fell
from 0.60 to 0.19 fC at tt (same bench, with the steering of that time).
