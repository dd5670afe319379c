Subcircuit ports came out reversed
==================================

Once a symbol exists, xschem writes the .subckt ports of a schematic in the
order of the symbol's pins, and make_symbol orders the pins by the vertical
position of the port labels in the schematic. Our first port labels were
stacked upward, so the cdac netlist listed its ports from vss back to tp. The
port labels are now placed from the top down in the fixed port order, and the
.subckt lines of sampler, cdac and ready_chain are checked against it.
