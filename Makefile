# notch-tiles: every view of every cell in cells/ is built from source.

PDK   ?= sky130A
MAGIC  = magic -dnull -noconsole -rcfile $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc
TCLSH ?= tclsh

CELLS   := $(sort $(basename $(notdir $(wildcard cells/*.tcl))))
HELPERS := common mim mos res ring
LEAVES  := $(filter-out $(HELPERS),$(sort $(basename $(notdir $(wildcard leaf/draw/*.tcl)))))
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
	@echo "make check     centroid, dummy and ring checks of every built cell, per primitive instance"
	@echo "make fuzz      SEED=n COUNT=m random dicts of every primitive through the dict rules, the checks, drc and lvs"
	@echo "make review    run every deck of design/review in build/review, the array decks on the extraction"
	@echo "make wirecell  extraction check of each bare ring, standing in for signoff's lvs there"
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

# REVIEW
# The decks name the model library by its file name only. They run on copies in build/review,
# next to a link to the kit's library and an ngspice start file that keeps one thread. The array
# decks run in build/review/arrays on signoff's extraction and on the intended netlists, with the
# start file of signoff's own runs. Its hsa compatibility mode moves the DAC's full scale by more
# than the DNL being judged. A deck counts as run only when ngspice ends without an error and the
# deck printed its last figure, which is named below after the first word of the deck's name.
STACKS   := $(sort $(basename $(notdir $(wildcard design/review/stack_*.sp))))
PLAN     := $(STACKS) $(sort $(basename $(notdir $(wildcard design/review/chop_*.sp))))
ARRAYS   := $(filter-out $(PLAN),$(sort $(basename $(notdir $(wildcard design/review/*.sp)))))
REVIEWED := mir_n_14 mir_p_124 idac_n5
LAST_stack   := tail_slack_mv_85
LAST_chop    := tran_err_pct_vref_only_no_offset
LAST_arrays  := inl_idac_n5_lsb
LAST_sources := vs_feed_uv
LAST_finger  := id_err_pct
last_of = $(LAST_$(firstword $(subst _, ,$(1))))

# $(call review_decks,FOLDER,DECKS) runs the decks in FOLDER and prints their figures. The stack
# decks print only the lines of the headroom table.
define review_decks
for pair in $(foreach deck,$(2),$(deck):$(call last_of,$(deck))); do \
    deck=$${pair%%:*}; last=$${pair#*:}; \
    if (cd $(1) && ngspice -b $$deck.sp > $$deck.out 2>&1) && grep -q "^$$last = " $(1)/$$deck.out; then \
        echo "review $$deck"; \
        case $$deck in \
        stack_*) grep -E '^(vgs_in_hi|stack_(avail|need|slack)|tail_(avail|slack))_mv_' $(1)/$$deck.out;; \
        *) grep -E '^[a-z][a-z0-9_]* = [^ ]+$$' $(1)/$$deck.out;; \
        esac; \
    else \
        echo "review $$deck: ngspice stopped before the last figure, see $(1)/$$deck.out" >&2; \
        exit 1; \
    fi; \
done
endef

review:
	@for deck in $(foreach deck,$(PLAN) $(ARRAYS),$(if $(call last_of,$(deck)),,$(deck))); do \
	    echo "review $$deck: the Makefile names no last figure for this deck" >&2; \
	    exit 1; \
	done
	@rm -rf build/review
	@mkdir -p build/review/arrays/extracted build/review/arrays/intended
	@cp $(PLAN:%=design/review/%.sp) design/review/stack_headroom.cir build/review/
	@cp $(ARRAYS:%=design/review/%.sp) design/review/arrays.cir build/review/arrays/
	@cp $(REVIEWED:%=spice/%.spice) build/review/arrays/intended/
	@for dir in build/review build/review/arrays; do \
	    ln -s $(PDK_ROOT)/$(PDK)/libs.tech/combined/sky130.lib.spice $$dir/sky130.lib.spice; \
	done
	@printf '* written by make review\nset num_threads=1\n' > build/review/.spiceinit
	@cp design/review/hsa.spiceinit build/review/arrays/.spiceinit
	@$(call review_decks,build/review,$(PLAN))
	@if signoff extract -j 1 --out build/review/signoff --to build/review/arrays/extracted \
	        signoff/tiles.toml $(REVIEWED) > build/review/extract.out 2>&1; then \
	    echo "review extracted $(REVIEWED)"; \
	else \
	    echo "review: signoff extract stopped, see build/review/extract.out" >&2; \
	    exit 1; \
	fi
	@$(TCLSH) design/review/dac_fingers.tcl build/review/arrays/extracted/idac_n5.spice idac_n5 xidac_n5 \
	    > build/review/arrays/dac_fingers.inc
	@$(call review_decks,build/review/arrays,$(ARRAYS))

# Each bare ring of cells/ is checked on the supply of its own validated dict.
wirecell: build
	@rings=$$($(TCLSH) checks/rings.tcl) || exit 1; \
	status=0; set -- $$rings; while [ $$# -gt 0 ]; do \
	    $(TCLSH) checks/wirecell.tcl $$1 $$2 build/mag/$$1.mag build/spice/$$1.spice || status=1; \
	    shift 2; \
	done; exit $$status

signoff: build
	@status=0; for config in signoff/*.toml; do \
	    case $$config in *.limits.toml) continue;; esac; \
	    signoff run $$config || status=1; \
	done; exit $$status

clean:
	rm -rf build
