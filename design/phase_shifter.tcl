# Design targets of the phase shifter core, read by dilvec.

# PROCESS AND SUPPLY
target kit               ihp-sg13g2
target vcc_v             1.8
target vddl_v            1.2

# BAND
target f_center_ghz      60
target f_low_ghz         57
target f_high_ghz        64
target f_step_ghz        0.5
target states            32

# TAIL CURRENT
target dac_bits          6
target dac_full_scale_ma 4.0

# VGA
target base_bias_v       1.45
target nx_min            2
target nx_max            4
target source_ohm        50     ;# per side, seen by each base through the polyphase
target poly_r_ohm        100    ;# polyphase series resistor before loading
target load_ohm          50     ;# per side, after the series cap_cmim
target output_q          2.5    ;# loaded Q of the collector tank

# Capacitance of each tail node in the pair characterisation and the states
# study, standing for the drain of the quadrant switch until the DAC is drawn
target emitter_node_ff   40

# Wiring capacitance of LOADP and LOADN in differential mode, with their
# coupling counted twice, as a line fitted to the extractions of the drawn vga
# at Nx 2, 3 and 4 (21.9, 25.0 and 28.1 fF): a fixed part and a part per emitter.
target collector_wiring_ff        15.8
target collector_wiring_per_nx_ff 3.06
target inductor_q        15     ;# Q of the external shunt inductor at f_center
target inductor_srf_ghz  150    ;# self-resonance of the external shunt inductor

# RPPD
target rppd_width_um     2.0

# POLYPHASE
# R is given, C follows from the I/Q balance at f_center under the mid-scale
# load. The input DC block and the bias rppd from each input to the base-bias
# node sit ahead of the network.
target poly_r_width_um    4.0
target poly_block_ff      150
target poly_bias_ohm      2000
target poly_bias_width_um 1.0

# Resistance that the drawn cell adds in series with each R: the contacts of
# the rppd heads as Magic extracts them, the vias and the routes. It is fitted
# to the extraction of the drawn polyphase, so that C balances the drawn cell.
target poly_route_ohm     10.0
