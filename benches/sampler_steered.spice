* ----------------------------------------------------------------------------
* sampler.spice  differential sampling switch with dummy and equaliser
* ----------------------------------------------------------------------------
* Design-time candidate, not in the design: circuits/sampler.spice with the
* dummy pair's pump replicas copying the hold switch of
* benches/pump_steered.spice, with which it goes.
* Tracks the tank while clk_s is high and holds on its fall. The dummy pair
* tracks while the main pair holds, so the tank always sees one pair, and
* the same load: the dummy's hold nodes carry replicas of the pump's and
* wincmp's input devices and their wires. Each
* pair is shorted across before it reconnects: the main pair by eq, the
* dummy pair for the whole of the main pair's track phase.

.subckt sampler inp inn clk_s clk_sb eq vsp vsn vdd vss

* coupling from the tank
* 60 fF against 12 fF of hold keeps 80 % of the tank swing, and loads each
* tank side with only about 10 fF
XCap  inp sp cap_cmim w=6.32u l=6.32u
XCan  inn sn cap_cmim w=6.32u l=6.32u

* input common mode
* 0.3 vdd suits the PMOS pump pair. 20 kohm restores the coupling node
* within a reference period (1.5 ns), so the charge that the equalised hold
* pair takes at reconnection leaves no memory of the last sample; its
* corner (about 100 MHz) is still far below 6.4 GHz.
XRcp  sp  vcm vss rppd w=0.5u l=38.5u b=0
XRcn  sn  vcm vss rppd w=0.5u l=38.5u b=0
XRct  vdd vcm vss rppd w=0.5u l=134u b=0
XRcb  vcm vss vss rppd w=0.5u l=57.7u b=0
XCcm  vcm vss cap_cmim w=20u l=20u

* main pair
* 2 um gives about 10 ps with 12 fF, and keeps the charge injected at the
* sampling edge to about 0.1 V, common to both sides
XMsp  sp  clk_s vsp vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMsn  sn  clk_s vsn vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XChp  vsp vss cap_cmim w=2.83u l=2.83u
XChn  vsn vss cap_cmim w=2.83u l=2.83u
XMep  vsp eq  vsn vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* dummy pair
XMdp  sp  clk_sb dp vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMdn  sn  clk_sb dn vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XCdp  dp  vss cap_cmim w=2.83u l=2.83u
XCdn  dn  vss cap_cmim w=2.83u l=2.83u
XMed  dp  clk_s dn vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* replicas of the main hold nodes' loads
* The tank sees a hold node's load only while that node tracks, and the
* main nodes track while the pump is held off them and wincmp is off. The
* pump's gates hang on the main nodes through its hold switches, which are
* open while the main nodes track: each main node then sees one switch's
* drain, copied here by an NMOS held off with that drain alone (no source
* area, its source on the same node). wincmp's input devices then have the
* drain low and the source left where the device stops conducting, about a
* threshold above the gate; each replica copies one and is left in that same
* state, its source on a node of its own.
XMrp  dp  vss dp  vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0 ad=0.1p ps=0 pd=1.28u  ; pump hold switch
XMrn  dn  vss dn  vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0 ad=0.1p ps=0 pd=1.28u
XMhp  vss dp  rhp vdd sg13_lv_pmos w=0.6u l=0.3u ng=1 as=0.204p  ad=0.204p  ps=1.88u pd=1.88u  ; wincmp, high side
XMhn  vss dn  rhn vdd sg13_lv_pmos w=0.6u l=0.3u ng=1 as=0.204p  ad=0.204p  ps=1.88u pd=1.88u
XMlp  vss dp  rlp vdd sg13_lv_pmos w=0.6u l=0.3u ng=1 as=0.204p  ad=0.204p  ps=1.88u pd=1.88u  ; wincmp, low side
XMln  vss dn  rln vdd sg13_lv_pmos w=0.6u l=0.3u ng=1 as=0.204p  ad=0.204p  ps=1.88u pd=1.88u

* wire loads
Cw_sp   sp  vss {cw_sampler_in}
Cw_sn   sn  vss {cw_sampler_in}
Cw_vsp  vsp vss {cw_sampler_hold}
Cw_vsn  vsn vss {cw_sampler_hold}
Cw_dp   dp  vss {cw_sampler_hold}
Cw_dn   dn  vss {cw_sampler_hold}
Cw_dpw  dp  vss {cw_wincmp_in}
Cw_dnw  dn  vss {cw_wincmp_in}
.ends sampler
