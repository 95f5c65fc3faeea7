target kit               ihp-sg13g2
target vcc_v             {1.8
target vddl_v            1.2
