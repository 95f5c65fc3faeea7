* phase_shifter in the form of Magic's extraction with an sg13_lv_nmos and
* an rppd but no npn13g2
.subckt phase_shifter RFP RFN OUTP OUTN LOADP LOADN D_I0 D_I1 D_I2 D_I3 D_I4 D_I5 S_I
+ D_Q0 D_Q1 D_Q2 D_Q3 D_Q4 D_Q5 S_Q VCC VDDL VSS
X0 TAIL_IS SB COM VSS sg13_lv_nmos w=7.5u l=0.13u pre_layout=0
X6 IP BIAS VSS rppd l=1.275u w=4u
.ends phase_shifter
