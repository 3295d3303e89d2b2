* noise budget test netlist: the top includes the block
.include noise_netlist_vco.spice
