# refbuf: off state drew 138 uA

Disabling the block by pulling one latch node to ground turned on that node's
diode-connected PMOS load fully, about 138 uA from vdd. Both latch nodes are
now pulled to vdd when en is low, where no load conducts, and en gates the
first_p inverter (a NAND) so the phases still come out in their off state.
Off current is now about 50 nA.
