[[spec]]
name = "vga_twin_i"
figure = "vga.twin_i_deg"
unit = "deg"
cell = "vga"
