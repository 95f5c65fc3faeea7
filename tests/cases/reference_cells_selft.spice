** reference_cells_selft, one npn13G2 with its own selft
.subckt reference_cells_selft A B VSS
XQ1 A A VSS VSS npn13G2 Nx=1
XQ2 B A VSS VSS npn13G2 Nx=1 selft=1
.ends
