* polyphase drawn by hand for the tests, broken on purpose (inductor)
* the stand-in sizes of polyphase_sizing.tcl, a 4 ohm route on the far side
* of each R, a continuation line and scale suffixes
.subckt polyphase RFP RFN BIAS IP IN QP QN VSS
X0 RFP ap cap_cmim w=10u l=10u
X1 ap BIAS VSS rppd w=1u l=6.5u
X2 ap ip_r VSS rppd w=4u
+ l=1.2u
X3 IP BIAS cap_cmim w=4u l=4u
X4 QP ap cap_cmim w=4u l=4u
X5 qp_r bias_q VSS rppd w=4u l=1.2u
X6 RFN an cap_cmim w=10u l=10u
X7 an BIAS VSS rppd w=1u l=6.5u
X8 an in_r VSS rppd w=4u l=1.2u
X9 IN BIAS cap_cmim w=4u l=4u
X10 QN an cap_cmim w=4u l=4u
X11 qn_r bias_q VSS rppd w=4u l=1.2u
Rw0 ip_r IP 4
Rw1 in_r IN 4.0
Rw2 QP qp_r 4e0
Rw3 QN qn_r 0.004k
Lw4 bias_q BIAS 1p
.ends polyphase
