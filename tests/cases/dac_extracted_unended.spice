* tail_dac without its .ends line
.subckt tail_dac IREF D0 S TAILS VDDL VSS
X0 n0 IREF VSS VSS sg13_lv_nmos w=9.16u l=0.76u
X1 COM D0 n0 VSS sg13_lv_nmos w=10u l=0.13u
