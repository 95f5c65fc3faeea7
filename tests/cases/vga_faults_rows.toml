include = "signoff/phase_shifter.limits.toml"

[[bench]]
name = "vga"
deck = "benches/vga.sp"
cell = "vga"

[[spec]]
name = "vga_ratio_ix"
figure = "vga.ratio_ix_db"
min = -0.25
max = 0.25
unit = "dB"
cell = "vga"

[[spec]]
name = "other_cell"
figure = "polyphase.balance_db"
max = 1
cell = "polyphase"

[[spec]]
name = "vga_twin_i"
figure = "vga.twin_i_deg"
max = 1.0   # deg
cell = "vga"

[[spec]]
name = "other_stretch"
figure = "states.s21_min_db"
min = -10
stretch = true
corners = ["tt"]
cell = "phase_shifter"
