* phase_shifter with its cells as subcircuits, as signoff hands the
* schematic to a bench, drawn small for the tests: a cell inside a cell,
* one cell placed twice, and another cell ahead of the top
.subckt pair C B E VSS
XQ1 C B E VSS npn13G2 Nx=2
.ends pair

.subckt switch D G S VSS
XM1 D G S VSS sg13_lv_nmos w=10e-6 l=0.13e-6 ng=2 m=1
.ends switch

.subckt dac D0 S TAIL VDDL VSS
XMB COM D0 N0 VSS sg13_lv_nmos w=10e-6 l=0.13e-6 ng=2 m=1
XSW TAIL S COM VSS switch
XMIP SB S VDDL VDDL sg13_lv_pmos w=2e-6 l=0.13e-6 ng=1 m=1
.ends dac

.subckt vga IP IN TAIL LOADP LOADN VCC VSS
XP1 LOADP IP TAIL VSS pair
XP2 LOADN IN TAIL VSS pair
XRL LOADP VCC VSS rppd w=2e-6 l=1.88e-6 m=1 b=0
.ends vga

.subckt phase_shifter RFP RFN OUTP OUTN LOADP LOADN D_I0 D_I1 D_I2 D_I3 D_I4 D_I5 S_I
+ D_Q0 D_Q1 D_Q2 D_Q3 D_Q4 D_Q5 S_Q VCC VDDL VSS
XVGA IP IN TAIL_IS LOADP LOADN VCC VSS vga
XDACI D_I0 S_I TAIL_IS VDDL VSS dac
XDACQ D_Q0 S_Q TAIL_QS VDDL 0 dac
XCB RFP IP cap_cmim w=9.95e-6 l=9.95e-6 m=1
.ends phase_shifter
