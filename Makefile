# notch-tiles: every view of every cell in cells/ is built from source.

PDK   ?= sky130A
MAGIC  = magic -dnull -noconsole -rcfile $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc
TCLSH ?= tclsh

CELLS   := $(sort $(basename $(notdir $(wildcard cells/*.tcl))))
HELPERS := common mim mos res ring
LEAVES  := $(filter-out $(HELPERS),$(sort $(basename $(notdir $(wildcard leaf/draw/*.tcl)))))
DECKS   := $(sort $(basename $(notdir $(wildcard design/review/stack_*.sp))))
LIBRARY := $(wildcard tiles/*.tcl tiles/prim/*.tcl)
BUILT   := $(foreach cell,$(CELLS),build/mag/$(cell).mag)

# KIT
# Every target but help and clean runs a tool of the kit, so the kit is checked before any of them.
ifneq ($(filter-out help clean,$(or $(MAKECMDGOALS),all)),)
ifeq ($(strip $(PDK_ROOT)),)
$(error PDK_ROOT is not set. It must name the folder that holds $(PDK))
endif
ifeq ($(wildcard $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc),)
$(error PDK_ROOT=$(PDK_ROOT) holds no $(PDK)/libs.tech/magic/$(PDK).magicrc)
endif
endif
export PDK_ROOT

.PHONY: all help leaves build views test check fuzz review wirecell signoff clean
all: views

help:
	@echo "make           build every view of every cell and update mag/, spice/ and lef/"
	@echo "make leaves    redraw leaf/*.mag from leaf/draw/ (the result is committed)"
	@echo "make build     build every view under build/ only (GDS stays there)"
	@echo "make test      library, build and layout tests, bench selftests and second-path comparisons"
	@echo "make check    centroid, dummy and ring checks of every built cell, read from its GDS"
	@echo "make fuzz     SEED=n COUNT=m random dicts of every primitive through the dict rules, the checks and signoff drc and lvs"
	@echo "make review    run the stack headroom decks of design/review in build/review"
	@echo "make wirecell  extraction check of the bare ring, standing in for signoff's lvs there"
	@echo "make signoff   signoff run on each configuration in signoff/"
	@echo "make clean     remove build/"

# LEAVES
# Magic's exit status alone is not trusted. A leaf counts as drawn only when its script printed the
# line "leaf NAME", which it does after the clean leaf has been moved into leaf/.
leaves:
	@mkdir -p build/log
	@for leaf in $(LEAVES); do \
	    log=build/log/leaf-$$leaf.out; \
	    if $(MAGIC) leaf/draw/$$leaf.tcl < /dev/null > $$log 2>&1 && grep -qx "leaf $$leaf" $$log; then \
	        echo "leaf $$leaf"; \
	    else \
	        grep "^leaf $$leaf:" $$log >&2 || echo "leaf $$leaf: magic stopped before the leaf was saved, see $$log" >&2; \
	        exit 1; \
	    fi; \
	done

# CELLS
# As with the leaves, a cell counts as built only when tiles/build.tcl printed "built CELL" after
# moving its views into build/.
build: $(BUILT)

build/mag/%.mag: cells/%.tcl $(LIBRARY) $(wildcard leaf/*.mag)
	@mkdir -p build/log
	@log=build/log/$*.out; \
	if CELL=$* $(MAGIC) tiles/build.tcl < /dev/null > $$log 2>&1 && grep -qx "built $*" $$log; then \
	    grep -e '^tiles: note:' -e '^built ' $$log; \
	else \
	    grep '^tiles:' $$log >&2 || echo "tiles: cells/$*.tcl: magic stopped before the views were written, see $$log" >&2; \
	    exit 1; \
	fi

views: build
	@mkdir -p mag spice lef
	@for cell in $(CELLS); do \
	    cp build/mag/$$cell.mag mag/; cp build/spice/$$cell.spice spice/; cp build/lef/$$cell.lef lef/; \
	done

# CHECKS
test: build
	$(TCLSH) tests/all.tcl

# Every cell is checked before make stops, and each violation is printed.
check: build
	@status=0; for cell in $(CELLS); do \
	    $(TCLSH) checks/invariant.tcl $$cell build/gds/$$cell.gds || status=1; \
	done; exit $$status

# A score for reviews, not a gate: random dicts of every primitive through the dict rules, the checks,
# drc and lvs. It fails only where a step could not run.
SEED  ?= 1
COUNT ?= 10
fuzz:
	$(TCLSH) checks/fuzz.tcl $(SEED) $(COUNT)

# The decks name the model library by its file name only. They run on copies in build/review,
# next to a link to the kit's library and an ngspice start file that keeps one thread.
review:
	@rm -rf build/review
	@mkdir -p build/review
	@cp $(DECKS:%=design/review/%.sp) design/review/stack_headroom.cir build/review/
	@ln -s $(PDK_ROOT)/$(PDK)/libs.tech/combined/sky130.lib.spice build/review/sky130.lib.spice
	@printf '* written by make review\nset num_threads=1\n' > build/review/.spiceinit
	@cd build/review && for deck in $(DECKS); do \
	    if ngspice -b $$deck.sp > $$deck.out 2>&1 && grep -q '^tail_slack_mv_85 = ' $$deck.out; then \
	        echo "review $$deck"; \
	        grep -E '^(vgs_in_hi|stack_(avail|need|slack)|tail_(avail|slack))_mv_' $$deck.out; \
	    else \
	        echo "review $$deck: ngspice stopped before the last figure, see build/review/$$deck.out" >&2; \
	        exit 1; \
	    fi; \
	done

wirecell: build
	$(TCLSH) checks/wirecell.tcl ring_box VSS build/mag/ring_box.mag build/spice/ring_box.spice

signoff: build
	@status=0; for config in signoff/*.toml; do \
	    case $$config in *.limits.toml) continue;; esac; \
	    signoff run $$config || status=1; \
	done; exit $$status

clean:
	rm -rf build
