target kit               ihp-sg13g2
target vcc_v             1.8
target vcc_v             1.71
