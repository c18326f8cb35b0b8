# mux4_1 with the diffusion in the network

Magic's extraction of sky130_fd_sc_hd__mux4_1 with the kit's own tech file, as the netlists were made before the device diffusion was left to the models: `extracted.spice` is the unshorted netlist and `sky130_fd_sc_hd__mux4_1.res.ext` the resistor network with the device locations. Its output pfet has 849 ohms from X to its drain. `tests/test_terminals.py` expects the hand calculation to miss this network.
