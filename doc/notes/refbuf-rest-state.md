# refbuf: a held reference left the pump on

With the offset putting the resting comparator low, a stopped reference left
ref low, so pgate = not ref and not delayed ref stayed high and the pump ran
without a reference. The offset now has the other sign (the reference twin sits
50 mV below the input's rest), so a held reference rests high: clk_s tracks,
eq and pgate are low, and the control voltage holds.
