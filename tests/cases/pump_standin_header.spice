* ----------------------------------------------------------------------------
* pump_standin_header.spice  corner header for the pump benches' stand-ins
* ----------------------------------------------------------------------------
* tt's supply and temperature without the kit's models; the two kit devices
* that pump_track.sp draws itself (an inverter on settled) stand in as their
* gate capacitance.
.temp 27
.param vdd=1.2

.subckt sg13_lv_pmos d g s b w=1u l=0.13u ng=1 as=0 ad=0 ps=0 pd=0
Cg    g s 1f
.ends sg13_lv_pmos

.subckt sg13_lv_nmos d g s b w=1u l=0.13u ng=1 as=0 ad=0 ps=0 pd=0
Cg    g s 1f
.ends sg13_lv_nmos
