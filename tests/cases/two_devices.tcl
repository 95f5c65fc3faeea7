begin
text -200 -200 {two_devices, a case of the generic writer}

pin ipin -200 -120 IN 1
pin opin -200 -80 OUT 2
pin iopin -200 -40 VSS 3

symbol sg13g2_pr/npn13G2.sym 0 0 0 0 {name Q1 model npn13G2 spiceprefix X Nx 2}
stub -20 0 left IN
stub 20 -30 up OUT
stub 20 0 right VSS

# emitter to resistor by wires alone, a net that xschem names
wire 20 30 20 60 #net1
wire 20 60 120 60 #net1
wire 120 60 120 30 #net1

symbol sg13g2_pr/rppd.sym 120 0 2 1 {name R1 w 2e-6 l 3e-6 model rppd body VSS spiceprefix X b 0 m 1}
stub 120 -30 up VSS
