* ----------------------------------------------------------------------------
* wires.spice  estimated wire loads, one parameter a net
* ----------------------------------------------------------------------------
* About 0.2 fF per um of mid-level metal; each line gives the assumed length.
* A drawn block drops its own lines and takes its extracted wiring instead.

* bias
* (no wire loads: every output is a current or a decoupled voltage)

* refbuf
.param cw_refbuf_sense  = 4f    $ 20 um, coupling cap to the pair
.param cw_refbuf_ref_n  = 6f    $ 30 um, fans out to five gates
.param cw_refbuf_ref_p  = 6f    $ 30 um, fans out to four gates
.param cw_refbuf_clk_s  = 4f    $ 20 um, driver to the block edge
.param cw_refbuf_clk_sb = 4f    $ 20 um, driver to the block edge

* vco
.param cw_vco_tank      = 20f   $ 100 um a side, tank bus over the bank
.param cw_vco_tail      = 10f   $ 50 um, pair sources to the tail DAC

* sampler and pump
.param cw_sampler_in    = 3f    $ 15 um, coupling cap to the switches
.param cw_sampler_hold  = 2f    $ 10 um, switch to hold cap and pump gate
.param cw_pump_out      = 10f   $ 50 um, pump to the filter

* lpf
.param cw_lpf_in        = 20f   $ 100 um, across R1 and the switches
.param cw_lpf_c1        = 30f   $ 150 um, strap over the four C1 units

* wincmp, pkdet, cmp
.param cw_wincmp_in     = 3f    $ 15 um a side, from the hold caps
.param cw_pkdet_in      = 4f    $ 20 um a side, from the tank
.param cw_pkdet_lvl     = 40f   $ 200 um, from the bias block
.param cw_cmp_q         = 4f    $ 20 um, output to the logic

* divq
.param cw_divq_inp      = 6f    $ 30 um, tank to coupling cap
.param cw_divq_inn      = 6f    $ 30 um, tank to coupling cap
.param cw_divq_ckp      = 2f    $ 10 um, coupling cap to clock gates
.param cw_divq_ckn      = 2f    $ 10 um, coupling cap to clock gates
.param cw_divq_ip       = 5f    $ 25 um, to obuf and qbuf
.param cw_divq_in       = 5f    $ 25 um, to obuf and qbuf
.param cw_divq_qp       = 5f    $ 25 um, to obuf and qbuf
.param cw_divq_qn       = 5f    $ 25 um, to obuf and qbuf

* qbuf, div2, tspc16, iqsamp
.param cw_qbuf_oip      = 4f    $ 20 um, to div2 and iqsamp
.param cw_qbuf_oin      = 4f    $ 20 um, to div2 and iqsamp
.param cw_qbuf_oqp      = 4f    $ 20 um, to the dummy and iqsamp
.param cw_qbuf_oqn      = 4f    $ 20 um, to the dummy and iqsamp
.param cw_div2_ckp      = 2f    $ 10 um, coupling cap to clock gates
.param cw_div2_ckn      = 2f    $ 10 um, coupling cap to clock gates
.param cw_div2_o        = 4f    $ 20 um, to tspc16
.param cw_tspc16_o      = 10f   $ 50 um, to the logic
.param cw_iqsamp_in     = 10f   $ 50 um a side, from qbuf

* obuf
.param cw_obuf_in       = 6f    $ 30 um a side, from divq
.param cw_obuf_park     = 4f    $ 20 um a side, park steering
