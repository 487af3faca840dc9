Netlists for tests/test_fbdiv_netlist.py, in the form yosys write_spice gives build/rtl/fbdiv.spice.
good.spice is right; each other file breaks it in one way that the check must name:
swapped_well (VNB on vdd, VPB on vss), port_order (ratio1 before ratio0), unknown_cell (no such
kit cell), short_pins (a flop with one pin too few), floating_input (an input on a not-connected
net), no_ends (no .ENDS), empty (nothing).
