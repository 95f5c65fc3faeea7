target kit               ihp-sg13g2
target vcc_v             [expr {1.71 + 0.09}]
