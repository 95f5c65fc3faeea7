* tail_dac drawn by hand for the tests, in the form of Magic's extraction:
* a unit, two bit switches, the sign inverter, a cap_cmim, parasitic R and C
* lines, a continuation line and a subcircuit ahead of the cell
.subckt other A B
X0 A B B B sg13_lv_nmos w=1u l=1u
.ends

.subckt tail_dac IREF D0 D1 S TAILS VDDL VSS
X0 n0 IREF VSS VSS sg13_lv_nmos ad=2.29p pd=10.5u as=2.29p ps=10.5u w=9.16u l=0.76u
X1 COM D0 n0 VSS sg13_lv_nmos
+ ad=1.7p pd=13.4u as=1.7p ps=13.4u w=10u l=0.13u
X2 TAILS VSS cap_cmim w=5u l=5u
X3 SB S VDDL VDDL sg13_lv_pmos w=2u l=0.13u
X4 COM D1 n1 VSS sg13_lv_nmos w=20u l=0.13u
R0 COM com_r 1.5
R1 com_r TAILS 0.5
C0 COM VSS 0.2f
.ends
