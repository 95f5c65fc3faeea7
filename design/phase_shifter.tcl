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
# Full scale at the sizing corner. A PTAT reference moves it with absolute
# temperature and with the rppd of the corner.
target dac_bits          6
target dac_full_scale_ma 4.0
target emitter_v         0.55   ;# emitter node of the pairs, held by the base bias

# TAIL DAC
# The unit has the overdrive and the sigma of its current given here. The
# sigma lies below the 2 % budget by the scatter of an estimate from 30
# mismatch samples. The switches are sized at the switch corner, with its
# logic level on their gates and its full scale, for the drops given here.
target dac_unit_overdrive_v 0.22
target dac_unit_sigma_pct   1.3
target dac_switch_corner    slow_hot
# The quadrant switch is sized for less than its 0.1 V budget, because with
# 1.08 V on its gate and its source near 0.45 V it runs close to the edge of
# saturation at slow_hot, where a small error of the fitted threshold moves
# its drop a lot.
target dac_quad_drop_v      0.08
target dac_bit_drop_v       0.05
target dac_route_ohm        2.0    ;# allowance for the route from COM to the output port, under 0.6 ohm as drawn
target dac_switch_l_um      0.13
target dac_switch_finger_um 5.0    ;# bit switches
target dac_quad_finger_um   7.5    ;# quadrant switches, so that their row is no wider than the unit array
target dac_inverter_n_um    1.0
target dac_inverter_p_um    2.0
target dac_inverter_l_um    0.13

# VGA
target base_bias_v       1.45
target nx_min            2
target nx_max            4
target source_ohm        50     ;# per side, seen by each base through the polyphase
target poly_r_ohm        100    ;# polyphase series resistor before loading
target load_ohm          50     ;# per side, after the series cap_cmim
target output_q          2.5    ;# loaded Q of the collector tank

# Capacitance of each tail node in the pair characterisation and the states
# study: the output of the drawn tail_dac at mid-scale and 60 GHz at tt, as
# the dac bench gives it on the extraction (dac.output_ff)
target emitter_node_ff   383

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

# CURRENT REFERENCE
# A PTAT cell: Q1 against ref_ratio devices in parallel with the rppd in
# their emitter, and a mirror of sg13_hv_pmos that sources one DAC unit to
# each DAC and to the core's two branches. The start-up is a weak pull-up,
# a sense device on the base node and a kick device into the mirror.
target ref_ratio          8
target ref_r_width_um     2.0
target ref_mirror_w_um    48
target ref_mirror_l_um    2.0
target ref_mirror_fingers 4
target ref_pull_w_um      0.5
target ref_pull_l_um      10
target ref_sense_w_um     2.0
target ref_sense_l_um     1.0
target ref_kick_w_um      1.0
target ref_kick_l_um      1.0

# BASE BIAS
# A VBE multiplier under an rppd, fed with bias_feed_units DAC units by its
# own sg13_hv_pmos mirror. The mirror is wide, because at slow_hot it has
# only about 0.3 V between VCC and the bias node.
target bias_feed_units       4
target bias_mirror_w_um      80
target bias_mirror_l_um      1.0
target bias_mirror_fingers   8
target bias_rb_width_um      2.0
target bias_divider_width_um 0.5
target bias_divider_ua       50
target bias_decouple_ff      900
