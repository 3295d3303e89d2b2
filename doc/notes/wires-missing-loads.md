# Wire loads: nets left without one

eq and pgate carried no wire load, clk_s and clk_sb only 4 fF to refbuf's
edge where their drivers are sized for 25 fF, and vmid, the ib lines and
obuf's internal nets none. Every schematic run therefore saw faster phase
edges and lighter bias nodes than a layout would give.

Cause: the first wire loads were estimated block by block, at each block's
own pins, and the routes between blocks were left out.

Fix: circuits/wires.spice now holds a floorplan (each block's corner and
size) and takes every route as x plus y between the pins at about 0.2 fF a
um: clk_s, clk_sb and eq 12 fF (60 um), pgate 16 fF (80 um), vmid 30 fF
(150 um), ib_vco 16 fF, ib_pump 30 fF, ib_divq 44 fF, ib_qbuf 54 fF, the two
div2 lines 68 fF each and ib_obuf 34 fF, and in obuf the pre-driver outputs
3 fF, the coupled gates 8 fF, the latch links 3 fF, parkb 2 fF and the
mirror gate 20 fF. refbuf's routes are loaded in refbuf, bias's in the
blocks that receive them.

Result at tt, schematic, before and after the loads:

| figure | before | after | run |
|---|---|---|---|
| wincmp window, wider / inner side | 2.399 / 2.366 ps | 2.415 / 2.334 ps | wincmp bench, signoff sim |
| wincmp lock point (coarse zero) | -20.19 ps | -21.08 ps | wincmp bench, signoff sim |
| sampler gain | 0.2098 V/rad | 0.2123 V/rad | wincmp bench, signoff sim |
| refloss edges | 0 | 0 | refloss bench, signoff sim |
| pgate width | 2.2402 ns | 2.2420 ns | model bench's window deck, by hand |
| pump window, delay | 3.4198, 0.838 ns | 3.4216, 0.859 ns | model bench's window deck, by hand |
| wincmp thresholds | -15.65 / +14.35 mV | -15.68 / +14.32 mV | model bench's wincmp deck, by hand |
| preset time constant | 1.584 ns | 1.593 ns | model bench's filter deck, by hand |

vmid (0.6106 V), pkdet's trip (0.175 V a side) and the pump's Gm
(19.32 uS) did not move.

With the loads, wincmp reads 2.574 / 2.515 ps at slow and 2.587 / 2.504 ps
at fast (wider / inner side, no false or missed decision), and refloss 0
edges at both (each bench by signoff sim, schematic). The osc, model and
loop benches were not run whole with the new loads.

benches/obuf.sp at tt (by hand, schematic, ±0.1 V drive) reads a swing of
317.0 / 312.7 mV against 326.9 / 322.3 mV before (I / Q), and shortest park
pulses of 60.5 / 92.4 ps against 89.5 / 65.8 ps; its last crossing measure
fails in both runs, as before. The shortest pulse was already far below the
specification's 140 ps (obuf-park-retiming).
