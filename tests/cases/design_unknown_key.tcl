target kit               ihp-sg13g2
target vcc               1.8
