* ----------------------------------------------------------------------------
* wires.spice  estimated wire loads, one parameter a net
* ----------------------------------------------------------------------------
* About 0.2 fF per um of mid-level metal; each line gives the assumed length.
* A drawn block drops its own lines and takes its extracted wiring instead.
* refbuf's outputs are loaded in refbuf, bias's outputs in the blocks that
* receive them.

* floorplan of the lengths: each block's lower left corner and size, um;
* routes are taken as x plus y between the pins
*   block                  x     y   width  height
*   lpf                    0   100     170      90   preset switches on its right edge
*   pump                 170   130      40      30
*   wincmp               170   100      40      30
*   sampler              210   110      30      30
*   vco                  240   100     120     100   tank bus on top, tail DAC below
*   coil                 240   200     250     250   outside the core
*   pkdet, cmp           360   150      40      30
*   divq                 400   110      60      40
*   qbuf                 460   110      40      40
*   div2 pair, tspc16    500   100     120      60
*   refbuf               120     0      90      70   clock drivers at its top right
*   bias                 220     0      80      60   vmid on its left, mirrors on top
*   obuf                 400     0      70      60

* refbuf
.param cw_refbuf_sense  = 4f    $ 20 um, coupling cap to the pair
.param cw_refbuf_ref_n  = 6f    $ 30 um, fans out to five gates
.param cw_refbuf_ref_p  = 6f    $ 30 um, fans out to four gates
.param cw_refbuf_clk_s  = 12f   $ 60 um, 20 in refbuf and 40 up to the sampler's main pair
.param cw_refbuf_clk_sb = 12f   $ 60 um, 20 in refbuf and 40 up to the sampler's dummy pair
.param cw_refbuf_eq     = 12f   $ 60 um, 20 in refbuf and 40 up to the sampler's equaliser
.param cw_refbuf_pgate  = 16f   $ 80 um, 20 in refbuf and 60 up to the pump and wincmp

* vco
.param cw_vco_tank      = 20f   $ 100 um a side, tank bus over the bank
.param cw_vco_tail      = 10f   $ 50 um, pair sources to the tail DAC
.param cw_vco_ib        = 16f   $ 80 um, ib_vco from bias to the tail DAC

* sampler and pump
.param cw_sampler_in    = 3f    $ 15 um, coupling cap to the switches
.param cw_sampler_hold  = 2f    $ 10 um, switch to hold cap and pump gate
.param cw_pump_out      = 10f   $ 50 um, pump to the filter
.param cw_pump_ib       = 30f   $ 150 um, ib_pump from bias

* lpf
.param cw_lpf_in        = 20f   $ 100 um, across R1 and the switches
.param cw_lpf_c1        = 30f   $ 150 um, strap over the four C1 units
.param cw_lpf_vmid      = 30f   $ 150 um, vmid from bias's buffer to the preset switches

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
.param cw_divq_ib       = 44f   $ 220 um, ib_divq from bias

* qbuf, div2, tspc16, iqsamp
.param cw_qbuf_oip      = 4f    $ 20 um, to div2 and iqsamp
.param cw_qbuf_oin      = 4f    $ 20 um, to div2 and iqsamp
.param cw_qbuf_oqp      = 4f    $ 20 um, to the dummy and iqsamp
.param cw_qbuf_oqn      = 4f    $ 20 um, to the dummy and iqsamp
.param cw_qbuf_ib       = 54f   $ 270 um, ib_qbuf from bias
.param cw_div2_ckp      = 2f    $ 10 um, coupling cap to clock gates
.param cw_div2_ckn      = 2f    $ 10 um, coupling cap to clock gates
.param cw_div2_o        = 4f    $ 20 um, to tspc16
.param cw_div2_ib       = 68f   $ 340 um, ib_div2 and ib_div2d from bias, equal
.param cw_tspc16_o      = 10f   $ 50 um, to the logic
.param cw_iqsamp_in     = 10f   $ 50 um a side, from qbuf

* obuf
.param cw_obuf_in       = 6f    $ 30 um a side, from divq
.param cw_obuf_park     = 4f    $ 20 um a side, park steering
.param cw_obuf_ib       = 34f   $ 170 um, ib_obuf from bias
.param cw_obuf_bias     = 20f   $ 100 um, mirror gate along the eight tails
.param cw_obuf_pre      = 3f    $ 15 um a side, pre-driver to its coupling cap
.param cw_obuf_gate     = 8f    $ 40 um a side, coupling cap to the output pair and two latch clocks
.param cw_obuf_latch    = 3f    $ 15 um a side, latch to latch
.param cw_obuf_parkb    = 2f    $ 10 um, park inverter to the first latch
