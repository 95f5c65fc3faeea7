* tail_dac that holds no sg13_lv device
.subckt tail_dac IREF D0 S TAILS VDDL VSS
X0 TAILS VSS cap_cmim w=5u l=5u
R0 COM TAILS 1.5
.ends
