# ----------------------------------------------------------------------------
# sources.f  iverilog command file: logic and model, in order
# ----------------------------------------------------------------------------
model/params.sv
model/measure.sv
rtl/pesspll_sync.sv
rtl/pesspll_reset_sync.sv
rtl/pesspll_clkdiv.sv
rtl/pesspll_gray.sv
rtl/pesspll_watchdog.sv
rtl/pesspll_measure.sv
rtl/pesspll_sequencer.sv
rtl/pesspll_regs.sv
rtl/pesspll_ctrl.sv
model/refbuf.sv
model/vco.sv
model/dividers.sv
model/iqsamp.sv
model/pkdet.sv
model/sampler.sv
model/wincmp.sv
model/pump.sv
model/lpf.sv
model/obuf.sv
model/checks.sv
model/pesspll_model.sv
