kit = "ihp-sg13g2"

[[corner]]
name = "tt"
process = "tt"
hbt = "slow"
vdd = 1.8
temp = 27
