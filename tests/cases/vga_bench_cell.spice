** vga of the interface table at the sizes of vga_bench_sizing.tcl, for tests/bench.test
.subckt vga IP IN QP QN TAIL_IS TAIL_IX TAIL_QS TAIL_QX LOADP LOADN OUTP OUTN VCC VSS
XQIS1 LOADP IP TAIL_IS VSS npn13G2 Nx=2
XQIS2 LOADN IN TAIL_IS VSS npn13G2 Nx=2
XQIX1 LOADN IP TAIL_IX VSS npn13G2 Nx=2
XQIX2 LOADP IN TAIL_IX VSS npn13G2 Nx=2
XQQS1 LOADP QP TAIL_QS VSS npn13G2 Nx=2
XQQS2 LOADN QN TAIL_QS VSS npn13G2 Nx=2
XQQX1 LOADN QP TAIL_QX VSS npn13G2 Nx=2
XQQX2 LOADP QN TAIL_QX VSS npn13G2 Nx=2
XRLP LOADP VCC VSS rppd w=1e-6 l=1.31e-6 m=1 b=0
XRLN LOADN VCC VSS rppd w=1e-6 l=1.31e-6 m=1 b=0
XCOP OUTP LOADP cap_cmim w=4.075e-6 l=4.075e-6 m=1
XCON OUTN LOADN cap_cmim w=4.075e-6 l=4.075e-6 m=1
.ends
