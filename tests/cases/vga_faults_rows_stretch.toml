[[spec]]
name = "vga_twin_i"
figure = "vga.twin_i_deg"
max = 1.0
stretch = true
cell = "vga"
