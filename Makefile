# Views of the phase shifter core, all made from design/phase_shifter.tcl.

export PDK := ihp-sg13g2
export PDK_ROOT ?= /opt/pdk

DILVEC := bin/dilvec
SCHEMATIC_CELLS := vga polyphase tail_dac current_reference base_bias phase_shifter
BENCH_CELLS := vga
LAYOUT_CELLS := vga polyphase tail_dac current_reference base_bias phase_shifter
SOURCES := design/phase_shifter.tcl signoff/phase_shifter.limits.toml $(wildcard lib/dilvec/*.tcl)

.PHONY: all size schematics netlists benches layout views states-schematic vga-faults test signoff clean

all: size schematics netlists benches layout

# SIZING
size: build/sizing.tcl

build/sizing.tcl: $(SOURCES)
	$(DILVEC) size

# SCHEMATICS, NETLISTS AND BENCHES
# These are built under build/ and compared with the committed copies by the
# [[rebuilt]] entries of signoff. `make views` renews the committed copies.
# Each writer makes every cell at once, so the files of one writer are one
# grouped target and a parallel make runs it once.
SCHEMATIC_FILES := $(SCHEMATIC_CELLS:%=build/xschem/%.sch)
SYMBOL_FILES := $(filter-out build/xschem/phase_shifter.sym,$(SCHEMATIC_CELLS:%=build/xschem/%.sym))
NETLIST_FILES := $(SCHEMATIC_CELLS:%=build/netlist/%.spice)
BENCH_FILES := $(BENCH_CELLS:%=build/benches/%.sp)

$(SCHEMATIC_FILES) $(SYMBOL_FILES) &: build/sizing.tcl $(SOURCES)
	$(DILVEC) schematics --out build/xschem

$(NETLIST_FILES) &: $(SCHEMATIC_FILES)
	$(DILVEC) netlists --schematics build/xschem --out build/netlist

$(BENCH_FILES) &: build/sizing.tcl $(SOURCES)
	$(DILVEC) benches --out build/benches

schematics: $(SCHEMATIC_FILES)
netlists: $(NETLIST_FILES)
benches: $(BENCH_FILES)

views: schematics netlists benches
	cp $(SCHEMATIC_CELLS:%=build/xschem/%.sch) $(SYMBOL_FILES) xschem/
	cp $(SCHEMATIC_CELLS:%=build/netlist/%.spice) netlist/
	cp $(BENCH_CELLS:%=build/benches/%.sp) benches/

# LAYOUT
layout: $(LAYOUT_CELLS:%=build/layout/%.gds)

# Magic exits 0 on a failed script, so each layout script ends Magic with exit 1 itself.
# A script that Tcl cannot even parse still leaves Magic exiting 0, so the rule also
# checks that a new GDS was written.
build/layout/%.gds: build/sizing.tcl layout/%.tcl layout/common.tcl layout/npn13g2.py layout/gds_post.py
	rm -f $@
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/$*.tcl </dev/null
	test -f $@

# The top cell places the drawn GDS of every other cell.
build/layout/phase_shifter.gds: $(filter-out build/layout/phase_shifter.gds,$(LAYOUT_CELLS:%=build/layout/%.gds))

# STATES ON THE SCHEMATIC
# The pair is characterised and the 32 states are chosen and simulated at each
# corner, one ngspice thread per corner. The figures go to build/states/.
CORNERS := tt slow_hot fast_cold
.SECONDARY: $(CORNERS:%=build/pair/%/pair.txt)

states-schematic: $(CORNERS:%=build/states/%/figures.txt)
	@for corner in $(CORNERS); do cat build/pair/$$corner/seconds.txt build/states/$$corner/figures.txt; done

build/pair/%/pair.txt: build/sizing.tcl $(SOURCES)
	$(DILVEC) characterise --corner $* --out build/pair/$*

build/states/%/figures.txt: build/pair/%/pair.txt $(NETLIST_FILES)
	$(DILVEC) states --corner $* --out build/states/$* --pair build/pair/$*/pair.txt > /dev/null

# FAULTS ON THE VGA SCHEMATIC
# The cases of tests/cases/vga_faults.txt, each run through the vga bench at tt
# and judged by the vga rows of signoff/phase_shifter.toml
vga-faults: build/sizing.tcl $(BENCH_FILES)
	tclsh tests/vga_faults.tcl --deck build/benches/vga.sp

# TESTS AND SIGN-OFF
test:
	tclsh tests/all.tcl

signoff: all
	signoff run signoff/phase_shifter.toml

clean:
	rm -rf build
