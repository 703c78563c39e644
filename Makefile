# notch-tiles: every view of every cell in cells/ is built from source.

PDK_ROOT ?= $(error PDK_ROOT must name the folder that holds the sky130A PDK)
PDK      ?= sky130A
MAGIC     = magic -dnull -noconsole -rcfile $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc
TCLSH    ?= tclsh

CELLS   := $(sort $(basename $(notdir $(wildcard cells/*.tcl))))
LEAVES  := $(sort $(basename $(notdir $(wildcard leaf/draw/*_u.tcl leaf/draw/ring_?_*.tcl))))
LIBRARY := $(wildcard tiles/*.tcl tiles/prim/*.tcl)
BUILT   := $(foreach cell,$(CELLS),build/mag/$(cell).mag)

.PHONY: all help leaves build views test wirecell signoff clean
all: views

help:
	@echo "make           build every view of every cell and update mag/, spice/ and lef/"
	@echo "make leaves    redraw leaf/*.mag from leaf/draw/ (the result is committed)"
	@echo "make build     build every view under build/ only (GDS stays there)"
	@echo "make test      library tests, bad-input tests and bench selftests"
	@echo "make wirecell  extraction check of the bare ring, standing in for signoff's lvs there"
	@echo "make signoff   signoff run on each configuration in signoff/"
	@echo "make clean     remove build/"

# LEAVES
leaves:
	@mkdir -p build/log
	@for leaf in $(LEAVES); do \
	    $(MAGIC) leaf/draw/$$leaf.tcl > build/log/leaf-$$leaf.out 2>&1 || { grep '^leaf' build/log/leaf-$$leaf.out; exit 1; }; \
	    echo "leaf $$leaf"; \
	done

# CELLS
build: $(BUILT)

build/mag/%.mag: cells/%.tcl $(LIBRARY) $(wildcard leaf/*.mag)
	@mkdir -p build/log
	@CELL=$* $(MAGIC) tiles/build.tcl > build/log/$*.out 2>&1 || { grep '^tiles:' build/log/$*.out || tail -5 build/log/$*.out; exit 1; }
	@echo "built $*"

views: build
	@mkdir -p mag spice lef
	@for cell in $(CELLS); do \
	    cp build/mag/$$cell.mag mag/; cp build/spice/$$cell.spice spice/; cp build/lef/$$cell.lef lef/; \
	done

# CHECKS
test: build
	$(TCLSH) tests/all.tcl

wirecell: build
	$(TCLSH) checks/wirecell.tcl ring_box VSS build/mag/ring_box.mag build/spice/ring_box.spice

signoff: build
	@status=0; for config in signoff/*.toml; do \
	    case $$config in *.limits.toml) continue;; esac; \
	    signoff run $$config || status=1; \
	done; exit $$status

clean:
	rm -rf build
