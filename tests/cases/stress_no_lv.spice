* phase_shifter in the form of Magic's extraction with an npn13g2 and an
* sg13_hv_pmos but no sg13_lv device
.subckt phase_shifter RFP RFN OUTP OUTN LOADP LOADN D_I0 D_I1 D_I2 D_I3 D_I4 D_I5 S_I
+ D_Q0 D_Q1 D_Q2 D_Q3 D_Q4 D_Q5 S_Q VCC VDDL VSS
X2 IREF_I c2 VCC VCC sg13_hv_pmos w=12u l=2u pre_layout=0
XVGA_XQIS1 LOADP IP TAIL_IS VSS npn13g2 nx=2
Rw0 TAIL_IS__label7xt39 TAIL_IS 0.25
.ends phase_shifter
