# Views of the phase shifter core, all made from design/phase_shifter.tcl.

export PDK := ihp-sg13g2
export PDK_ROOT ?= /opt/pdk

DILVEC := bin/dilvec
CELLS := vga
SOURCES := design/phase_shifter.tcl signoff/phase_shifter.limits.toml $(wildcard lib/dilvec/*.tcl)

.PHONY: all size schematics netlists benches layout views test signoff clean

all: size schematics netlists benches layout

# SIZING
size: build/sizing.tcl

build/sizing.tcl: $(SOURCES)
	$(DILVEC) size

# SCHEMATICS, NETLISTS AND BENCHES
# These are built under build/ and compared with the committed copies by the
# [[rebuilt]] entries of signoff. `make views` renews the committed copies.
schematics: $(CELLS:%=build/xschem/%.sch)
netlists: $(CELLS:%=build/netlist/%.spice)
benches: $(CELLS:%=build/benches/%.sp)

build/xschem/%.sch: build/sizing.tcl $(SOURCES)
	$(DILVEC) schematics --out build/xschem

build/netlist/%.spice: build/xschem/%.sch
	$(DILVEC) netlists --schematics build/xschem --out build/netlist

build/benches/%.sp: build/sizing.tcl $(SOURCES)
	$(DILVEC) benches --out build/benches

views: schematics netlists benches
	cp $(CELLS:%=build/xschem/%.sch) xschem/
	cp $(CELLS:%=build/netlist/%.spice) netlist/
	cp $(CELLS:%=build/benches/%.sp) benches/

# LAYOUT
layout: $(CELLS:%=build/layout/%.gds)

# Magic exits 0 on a failed script, so each layout script ends Magic with exit 1 itself.
build/layout/%.gds: build/sizing.tcl layout/%.tcl layout/npn13g2.py layout/gds_post.py
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/$*.tcl </dev/null

# TESTS AND SIGN-OFF
test:
	tclsh tests/all.tcl

signoff: all
	signoff run signoff/phase_shifter.toml

clean:
	rm -rf build
