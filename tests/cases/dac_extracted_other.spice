* a netlist whose only subcircuit is not tail_dac
.subckt tail_dac_copy IREF D0 S TAILS VDDL VSS
X0 n0 IREF VSS VSS sg13_lv_nmos w=9.16u l=0.76u
.ends
