* ----------------------------------------------------------------------------
* sampler.spice  behavioural coupled track-and-hold on the tank
* ----------------------------------------------------------------------------
* Stands in for the AC-coupled NMOS sampler. Gain modelled: the held
* v(vsp) - v(vsn) = cc/(cc + chold) * (v(inp) - v(inn)) = 0.83 * (inp - inn),
* about 0.5 V a radian of VCO phase at 0.3 V a side (0.48 behind the vco's
* 100 ohm); held at the fall of clk_s; eq resets the pair to vcm.
* The coupling and hold capacitors are real charge, so the tank sees the kick.
* Switch conductance follows the clock over its whole edge, as a MOS switch
* does: a switch that opens within one time step samples on the time grid,
* not on the clock. Off they leak 1e-13 S. clk_sb is not used.
.subckt sampler inp inn clk_s clk_sb eq vsp vsn vdd vss
+ cc=100f chold=20f ron=100 rbias=5k vcm=0.4

* hold common mode
Vcm      cm          vss    {vcm}

* coupling from the tank
Ccp      inp         couple_p  {cc}              $ 100 fF to 20 fF hold gives 0.83
Ccn      inn         couple_n  {cc}
Rbp      couple_p    cm     {rbias}              $ restores the node within a cycle
Rbn      couple_n    cm     {rbias}

* switch drive, 0 below 0.1 vdd and 1 above 0.9 vdd, smooth between
Btrack_level track_level vss  V = max(0, min(1, 1.25*v(clk_s,vss)/v(vdd,vss) - 0.125))
Btrack       track       vss  V = 3*v(track_level,vss)^2 - 2*v(track_level,vss)^3
Bequal_level equal_level vss  V = max(0, min(1, 1.25*v(eq,vss)/v(vdd,vss) - 0.125))
Bequal       equal       vss  V = 3*v(equal_level,vss)^2 - 2*v(equal_level,vss)^3

* track switches, on while clk_s is high
Bswp     couple_p    vsp    I = ({1/ron}*v(track,vss) + 1e-13) * v(couple_p,vsp)
Bswn     couple_n    vsn    I = ({1/ron}*v(track,vss) + 1e-13) * v(couple_n,vsn)

* hold capacitors
Chp      vsp         vss    {chold}
Chn      vsn         vss    {chold}

* equaliser, both held nodes to the common mode while eq is high
Beqp     vsp         cm     I = ({1/ron}*v(equal,vss) + 1e-13) * v(vsp,cm)
Beqn     vsn         cm     I = ({1/ron}*v(equal,vss) + 1e-13) * v(vsn,cm)
.ends sampler
