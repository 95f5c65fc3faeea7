# dilvec

dilvec is the core of a 60 GHz, 5-bit vector-sum phase shifter on IHP SG13G2,
and the Tcl tool that sizes it. An RC polyphase network splits the input into
I and Q, a Gilbert-cell VGA of four npn13G2 pairs sums them with signed
weights, and binary-weighted tail-current DACs with quadrant switches set the
weights. The tool reads the design targets in design/phase_shifter.tcl,
sizes every cell from its equations, writes the xschem schematics and the
ngspice benches, and will write the trim table of I and Q codes for the 32
states. Each part is trimmed on its own, and its table holds for that part
alone. A table made on a tt part and used unchanged on a slow_hot or
fast_cold part fails phase_states and rms_phase_error.

## Commands

On a fresh machine with the IHP kit under PDK_ROOT (/opt/pdk by default):

| what | command |
| --- | --- |
| main job: size, schematics, netlists, layouts and benches from design/phase_shifter.tcl | `make` |
| tests | `make test` |

The main job builds every view under build/. The schematics, netlists and
benches are also committed, and `make views` copies the built ones over them
after a change of the design targets or of dilvec. The sign-off holds the
committed copies equal to the built ones.

`make states-schematic` characterises one vga pair at each corner, lets
dilvec choose the codes of the 32 states on its network model, simulates the
32 states on the schematic over the band and prints the figures of each
corner (doc/polyphase.rst).

`make vga-faults` applies the faults of tests/cases/vga_faults.txt one at a
time to the vga schematic, runs the vga bench on each at tt and prints which
vga rows catch it (doc/vga.rst).

signoff runs five benches on the extracted cells at every corner. The vga
bench is benches/vga.sp. The polyphase bench is the command `bin/dilvec bench
polyphase`, which simulates the polyphase loaded by the vga and prints its
I/Q balance beside dilvec's prediction (doc/polyphase.rst). The dac bench is
the command `bin/dilvec bench dac`, which steps one tail_dac through every
code in both sign states and prints its full scale, DNL, INL, switch drops,
largest LV terminal voltage and the gap to dilvec's DAC model
(doc/tail_dac.rst). It also runs in 30 mismatch samples at tt. The reference
bench is the command `bin/dilvec bench reference`, which runs the current
reference and the base bias together, with DAC diodes and one vga device as
their load, over the supply range and from two supply ramps
(doc/current_reference.rst). The stress bench is the command `bin/dilvec
bench stress`, which runs the operating point of the extracted top cell at the
codes 0, 32 and 63 of both signs on each DAC and prints the largest voltage
across two terminals of any sg13_lv device and the largest VCE of any npn13G2
(doc/phase_shifter.rst).

`make signoff` runs the sign-off after the main job. CI runs `bash .ci/run`,
which installs what it uses, builds every view, runs the tests, the states
study and the whole sign-off, and prints signoff/pending.

## Tools

The project needs xschem, Magic, KLayout with its Python module, ngspice,
netgen, Tcl 8.6 with tcllib, and `signoff`, the installed sign-off command.
signoff/phase_shifter.toml configures signoff. Only a last line of SIGNOFF
PASS from `signoff run signoff/phase_shifter.toml` means signed off. Every item
not met or not built yet is a row of signoff/pending.

Each KLayout run of the layout scripts is given a fresh empty temp folder
(TMPDIR) of its own, because the kit's PyCell library writes and deletes fixed
file names in the temp folder at every start, and two runs that share a folder
collide (tests/layout.test).

## Cells

| cell | state |
| --- | --- |
| vga | sized, drawn and signed off for DRC, LVS and extraction with wiring resistance |
| polyphase | sized, drawn and signed off for DRC, LVS and extraction with wiring resistance, the 32 states shown on the schematic |
| tail_dac | sized, drawn and signed off for DRC, LVS and extraction with wiring resistance, its bench on the extraction |
| current_reference, base_bias | sized, drawn and signed off for DRC, LVS and extraction with wiring resistance, their bench on the extraction |
| phase_shifter | the top cell of all five, drawn and signed off for DRC, LVS and extraction with wiring resistance, its stress bench on the extraction; the states bench is not built yet (signoff/pending) |

## Files

| path | contents |
| --- | --- |
| bin/dilvec, lib/dilvec | the tool and its package, one file per subject |
| design/phase_shifter.tcl | design targets |
| xschem, netlist | schematics and their SPICE views, written by dilvec and xschem |
| layout | Magic and KLayout scripts, one per cell |
| benches | ngspice benches written by dilvec |
| signoff | sign-off configuration, the locked limits and the pending list |
| tests | tcltest files, with inputs in cases, fixtures and faults |
| doc | design review, cell notes with their figures (vga.rst, polyphase.rst, tail_dac.rst, current_reference.rst, phase_shifter.rst) |

build/ holds everything made from these and is never committed.
