* phase_shifter in the form of Magic's extraction, drawn by hand for the
* tests: two sg13_lv devices, an sg13_hv_pmos, three npn13g2 in lower case,
* an rppd, a cap_cmim, wiring R and C and a continuation line
.subckt phase_shifter RFP RFN OUTP OUTN LOADP LOADN D_I0 D_I1 D_I2 D_I3 D_I4 D_I5 S_I
+ D_Q0 D_Q1 D_Q2 D_Q3 D_Q4 D_Q5 S_Q VCC VDDL VSS
X0 TAIL_IS__label7xt39 SB__a_451_7530t33 COM__label17xt72 VSS__label18xt469 sg13_lv_nmos ad=1.4p pd=7.9u as=1.4p ps=7.9u
+ w=7.5u l=0.13u pre_layout=0
X1 SB__a_451_7530t1 S_I VDDL VDDL sg13_lv_pmos w=2u l=0.13u pre_layout=0
X2 IREF_I c2 VCC VCC sg13_hv_pmos w=12u l=2u pre_layout=0
XVGA_XQIS1 LOADP IP__label3xt1 TAIL_IS VSS npn13g2 nx=2
XVGA_XQIX2 LOADP IN TAIL_IX VSS npn13g2 nx=2
XREF_XQ1 vb vb VSS VSS npn13g2 nx=1
X6 IP__label3xt1 BIAS VSS rppd l=1.275u w=4u
X7 OUTP LOADP cap_cmim w=4.81u l=4.81u
Rw0 TAIL_IS__label7xt39 TAIL_IS 0.25
Rw1 IP__label3xt1 IP 0.5
Cw0 COM__label17xt72 VSS 1.2f
.ends phase_shifter
