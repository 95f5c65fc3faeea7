** reference_cells, npn13G2 as xschem and as Magic write it, beside MOS, rppd and another cell
.subckt reference_cells A B C VCC VSS
XQ1 A A VSS VSS npn13G2 Nx=1
XQ2 B A E VSS npn13g2 nx=1
xq3 C A VSS VSS NPN13G2
XR E VSS VSS rppd w=2e-6 l=6.64e-6 m=1 b=0
XM1 A B VCC VCC sg13_hv_pmos w=48e-6 l=2e-6 ng=4 m=1
XMN C A VSS VSS sg13_hv_nmos w=2e-6 l=1e-6 ng=1 m=1
XP A B npn13g2_pair
.ends
