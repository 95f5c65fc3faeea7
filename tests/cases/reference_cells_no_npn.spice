** reference_cells_no_npn, MOS and rppd only
.subckt reference_cells_no_npn A B VCC VSS
XR A VSS VSS rppd w=2e-6 l=6.64e-6 m=1 b=0
XM1 A B VCC VCC sg13_hv_pmos w=48e-6 l=2e-6 ng=4 m=1
XP A B npn13g2_pair
.ends
