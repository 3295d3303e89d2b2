# pkdet: follower efficiency lower than planned

The plan took a follower peak detector to pass nearly all of the coupled
swing, which put lvl near 0.82 vdd. With w=1u followers at 15 uA and 10 fF
coupling, the detector output rose only 0.43 V per volt of tank swing, and the
0.35 V tank did not trip. The followers conduct only near the peaks, so they
need a large overdrive there. Fix: w=3u followers and 20 fF coupling (still
under 10 fF load a side with the wire) and lvl = 0.893 vdd, set from the
bench's amplitude ramp.
