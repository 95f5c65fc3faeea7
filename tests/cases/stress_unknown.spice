* phase_shifter with an instance of a subcircuit that the file does not hold
.subckt phase_shifter RFP RFN OUTP OUTN LOADP LOADN D_I0 D_I1 D_I2 D_I3 D_I4 D_I5 S_I
+ D_Q0 D_Q1 D_Q2 D_Q3 D_Q4 D_Q5 S_Q VCC VDDL VSS
X0 TAIL_IS SB COM VSS sg13_lv_nmos w=7.5u l=0.13u
XQ1 LOADP IP TAIL_IS VSS npn13g2 nx=2
XDACI D_I0 S_I TAIL_IS VDDL VSS tail_dac
.ends phase_shifter
