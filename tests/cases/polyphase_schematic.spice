** polyphase at the stand-in sizes of polyphase_sizing.tcl, as xschem writes it
.subckt polyphase RFP RFN BIAS IP IN QP QN VSS
*.PININFO RFP:I RFN:I BIAS:I IP:O IN:O QP:O QN:O VSS:B
XCBP RFP AP cap_cmim w=10e-6 l=10e-6 m=1
XRBP AP BIAS VSS rppd w=1e-6 l=6.5e-6 m=1 b=0
XRIP AP IP VSS rppd w=4e-6 l=1.2e-6 m=1 b=0
XCIP IP BIAS cap_cmim w=4e-6 l=4e-6 m=1
XCQP QP AP cap_cmim w=4e-6 l=4e-6 m=1
XRQP QP BIAS VSS rppd w=4e-6 l=1.2e-6 m=1 b=0
XCBN RFN AN cap_cmim w=10e-6 l=10e-6 m=1
XRBN AN BIAS VSS rppd w=1e-6 l=6.5e-6 m=1 b=0
XRIN AN IN VSS rppd w=4e-6 l=1.2e-6 m=1 b=0
XCIN IN BIAS cap_cmim w=4e-6 l=4e-6 m=1
XCQN QN AN cap_cmim w=4e-6 l=4e-6 m=1
XRQN QN BIAS VSS rppd w=4e-6 l=1.2e-6 m=1 b=0
.ends
