PDK ?= sky130A
MAGICRC = $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc
PYTHON ?= $(or $(PYTHON_EXE),python3)
MAGIC ?= magic
TCLSH ?= tclsh
PYTEST ?= $(PYTHON) -m pytest
SIGNOFF ?= signoff
SIGNOFF_DIR ?= signoff
YOSYS ?= yosys
OPENROAD ?= openroad

# the one list of cells
LIBRARY = signoff/ilde.toml
CELLS := $(shell $(PYTHON) magic/cells.py $(LIBRARY))
ifneq ($(.SHELLSTATUS),0)
$(error no cell list could be read from $(LIBRARY))
endif
MAGS = $(foreach c,$(CELLS),cells/$(c)/$(c).mag)
DESCRIPTIONS = $(foreach c,$(CELLS),cells/$(c)/$(c).tcl)

# lines magic prints when it could not read a layout or write a view
MAGIC_ERRORS = error|cannot|could not|couldn.t|no file|creating new cell|has technology

.PHONY: all views extract characterise liberty standin reference verilog block sta chain update-views check check-signoff clean

all: views liberty verilog block sta chain

views: build/views.stamp

build/views.stamp: $(MAGS) magic/views.tcl $(LIBRARY)
	@test -n "$(PDK_ROOT)" || { echo "make: PDK_ROOT is not set" >&2; exit 1; }
	mkdir -p build
	CELLS="$(CELLS)" $(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) magic/views.tcl </dev/null >build/views.log 2>&1 \
		|| { tail -20 build/views.log >&2; echo "make: magic failed, see build/views.log" >&2; exit 1; }
	@found=0; grep -iE '$(MAGIC_ERRORS)' build/views.log >&2 || found=$$?; \
		test $$found -eq 1 || { echo "make: magic reported errors, see build/views.log" >&2; exit 1; }
	@for c in $(CELLS); do test -s build/gds/$$c.gds && test -s build/lef/$$c.lef \
		|| { echo "make: views of $$c were not written, see build/views.log" >&2; exit 1; }; done
	touch $@

# extracted netlists, the ones that signoff simulates
extract: $(foreach c,$(CELLS),build/extracted/$(c).spice)

build/extracted/%.spice: build/views.stamp
	$(SIGNOFF) extract $(LIBRARY) $*
	@test -s $@ || { echo "make: signoff extract wrote no $@" >&2; exit 1; }

# characterisation, one rule a run folder
CORNERS = tt_025C_1v80 ss_100C_1v80
SPECIFY_CORNER = tt_025C_1v80
CHAR_RULES = build/char/rules.mk

# the models go too, so that a description that fails here leaves none behind
$(CHAR_RULES): $(DESCRIPTIONS) characterise/rules.tcl characterise/char.tcl characterise/library.tcl characterise/description.tcl $(LIBRARY)
	rm -f build/verilog/* build/verilog.stamp
	mkdir -p build/char
	$(TCLSH) characterise/rules.tcl "$(CORNERS)" $(DESCRIPTIONS) >$@.part
	mv $@.part $@

include $(CHAR_RULES)

characterise liberty: $(CHAR_LIBS)
	@for cell in $(CHAR_DYNAMIC); do \
		echo "note: $$cell is dynamic and is left out of characterisation and Liberty"; done

# stand-in of the largest planned cell, for the characteriser's budget; not
# part of make, because it takes about as long as the whole library
STANDIN = characterise/standin/cmp42_standin

standin: build/standin/cmp42_standin.spice $(STANDIN)/cmp42_standin.tcl $(STANDIN)/cmp42_standin.lef
	$(TCLSH) characterise/rules.tcl -netlists build/standin -char build/standin/char -lib build/standin/lib \
		-lef $(STANDIN) "$(CORNERS)" $(STANDIN)/cmp42_standin.tcl >build/standin/rules.mk
	@start=$$(date +%s); \
	$(MAKE) --no-print-directory -f build/standin/rules.mk TCLSH=$(TCLSH) characterise-all || exit 1; \
	echo "time: characterise stand-in, both corners $$(( $$(date +%s) - start )) s"

build/standin/cmp42_standin.spice: build/extracted/ilde_fa_1.spice $(STANDIN)/cmp42_standin.spice
	mkdir -p build/standin
	cat $^ >$@

# reference tables of one pin at a fifth of the step, which tests/test_reference.py
# holds the Liberty to; not part of make or CI, because it takes about as long
# as the library. It must be made again whenever the extracted netlist changes.
REFERENCE_CELL = ilde_fa_1
REFERENCE_PIN = B
REFERENCE_CORNER = tt_025C_1v80
REFERENCE = tests/cases/reference/$(REFERENCE_CELL)_$(REFERENCE_PIN)_$(REFERENCE_CORNER)
REFERENCE_RUNS = build/reference/$(REFERENCE_CELL)_$(REFERENCE_PIN)_$(REFERENCE_CORNER)

reference: build/extracted/$(REFERENCE_CELL).spice cells/$(REFERENCE_CELL)/$(REFERENCE_CELL).tcl characterise/reference.tcl
	$(TCLSH) characterise/reference.tcl run cells/$(REFERENCE_CELL)/$(REFERENCE_CELL).tcl build/extracted/$(REFERENCE_CELL).spice \
		$(REFERENCE_CORNER) $(REFERENCE_PIN) $(REFERENCE_RUNS)
	mkdir -p $(REFERENCE)/runs
	$(TCLSH) characterise/reference.tcl tables cells/$(REFERENCE_CELL)/$(REFERENCE_CELL).tcl build/extracted/$(REFERENCE_CELL).spice \
		$(REFERENCE_CORNER) $(REFERENCE_PIN) $(REFERENCE_RUNS) "make reference" $(REFERENCE)/tables.tcl
	cp $(REFERENCE_RUNS)/results.tcl $(REFERENCE)/runs/results.tcl

# models of a cell that was dropped from the list or failed are removed first,
# so the rebuilt check never compares a stale one
verilog: build/verilog.stamp

build/verilog.stamp: $(DESCRIPTIONS) characterise/verilog.tcl characterise/description.tcl characterise/library.tcl $(LIBRARY) $(CHAR_SPECIFY_$(SPECIFY_CORNER))
	mkdir -p build/verilog
	rm -f build/verilog/*
	$(TCLSH) characterise/verilog.tcl -specify build/char/$(SPECIFY_CORNER) build/verilog $(DESCRIPTIONS)
	touch $@

# routed block
BLOCK = build/block
BLOCK_LEFS = lef/ilde_15t.lef $(wildcard lef/ilde_*_[0-9].lef)
# magic prints this after every lef read and def read, and it is no error
MAGIC_UNDO = This action cannot be undone.

block: $(BLOCK)/block.md

$(BLOCK)/ilde_block.synth.v: block/ilde_block.v block/synth.tcl build/verilog.stamp $(LIBRARY)
	mkdir -p $(BLOCK)
	CELLS="$(CELLS)" $(YOSYS) -q -l $(BLOCK)/synth.log -c block/synth.tcl </dev/null >/dev/null \
		|| { tail -5 $(BLOCK)/synth.log >&2; echo "make: the block's netlist check failed, see $(BLOCK)/synth.log" >&2; exit 1; }

$(BLOCK)/ilde_block.odb $(BLOCK)/ilde_block.def $(BLOCK)/ilde_block.v &: $(BLOCK)/ilde_block.synth.v block/flow.tcl $(BLOCK_LEFS)
	@test -n "$(PDK_ROOT)" || { echo "make: PDK_ROOT is not set" >&2; exit 1; }
	@rm -f $(BLOCK)/flow.time; start=$$(date +%s); \
	$(OPENROAD) -no_splash -exit block/flow.tcl </dev/null >$(BLOCK)/flow.log 2>&1 \
		|| { tail -20 $(BLOCK)/flow.log >&2; echo "make: the block flow failed, see $(BLOCK)/flow.log" >&2; exit 1; }; \
	echo "time: block flow $$(( $$(date +%s) - start )) s" | tee $(BLOCK)/flow.time

$(BLOCK)/ilde_block.gds: $(BLOCK)/ilde_block.def block/gds.tcl $(MAGS)
	CELLS="$(CELLS)" $(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) block/gds.tcl </dev/null >$(BLOCK)/gds.log 2>&1 \
		|| { tail -20 $(BLOCK)/gds.log >&2; echo "make: magic failed, see $(BLOCK)/gds.log" >&2; exit 1; }
	@found=0; grep -iE '$(MAGIC_ERRORS)' $(BLOCK)/gds.log >$(BLOCK)/gds.errors || found=$$?; \
		test $$found -le 1 || { echo "make: cannot read $(BLOCK)/gds.log" >&2; exit 1; }; \
		found=0; grep -vxF '$(MAGIC_UNDO)' $(BLOCK)/gds.errors >&2 || found=$$?; \
		test $$found -eq 1 || { rm -f $@; echo "make: magic reported errors, see $(BLOCK)/gds.log" >&2; exit 1; }
	@test -s $@ || { echo "make: magic wrote no $@" >&2; exit 1; }

# the log is kept only when the testbench passed
$(BLOCK)/sim.log: $(BLOCK)/ilde_block.v block/tb_ilde_block.v block/sim.sh build/verilog.stamp
	block/sim.sh $(BLOCK)/ilde_block.v build/verilog $(BLOCK)/sim >$@.part 2>&1 \
		|| { cat $@.part >&2; rm -f $@.part; echo "make: the block's gate-level simulation failed" >&2; exit 1; }
	@mv $@.part $@
	@grep -E '^(dynamic )?vectors:' $@

# block timing, with the parasitics of the routed wires
STA ?= sta
CHAIN_CORNER = tt_025C_1v80
CHAIN_CELLS = ilde_ha_1 ilde_fa_1

sta: $(foreach c,$(CORNERS),$(BLOCK)/sta_$(c).txt)

$(BLOCK)/ilde_block.spef: $(BLOCK)/ilde_block.odb block/parasitics.tcl
	$(OPENROAD) -no_splash -exit block/parasitics.tcl </dev/null >$(BLOCK)/parasitics.log 2>&1 \
		|| { tail -20 $(BLOCK)/parasitics.log >&2; echo "make: the block's extraction failed, see $(BLOCK)/parasitics.log" >&2; exit 1; }

$(BLOCK)/sta_%.txt: build/lib/ilde__%.lib $(BLOCK)/ilde_block.v $(BLOCK)/ilde_block.spef block/sta.tcl \
		characterise/description.tcl $(DESCRIPTIONS)
	CORNER=$* LIBERTY=build/lib/ilde__$*.lib $(STA) -no_splash -exit block/sta.tcl </dev/null >$(BLOCK)/sta_$*.log 2>&1 \
		|| { tail -20 $(BLOCK)/sta_$*.log >&2; echo "make: STA at $* failed, see $(BLOCK)/sta_$*.log" >&2; exit 1; }
	@grep '^path: ' $@

# the carry chain in ngspice against STA, at one corner because it takes about a minute
chain: $(BLOCK)/chain/compare_$(CHAIN_CORNER).txt

.PRECIOUS: $(BLOCK)/chain/chain_%.txt

$(BLOCK)/chain/chain_%.txt: $(BLOCK)/ilde_block.v $(BLOCK)/ilde_block.spef $(foreach c,$(CHAIN_CELLS),build/extracted/$(c).spice) \
		block/chain/chain.py block/chain/spef.py
	$(PYTHON) block/chain/chain.py $*

$(BLOCK)/chain/compare_%.txt: $(BLOCK)/chain/chain_%.txt build/lib/ilde__%.lib $(BLOCK)/ilde_block.v $(BLOCK)/ilde_block.spef \
		block/sta.tcl characterise/description.tcl $(DESCRIPTIONS) block/chain/compare.py block/chain/chain.py
	$(PYTHON) block/chain/compare.py --liberty build/lib/ilde__$*.lib $*

# the committed reports/block.md is a copy made by update-views, so a build leaves the tree clean
$(BLOCK)/block.md: $(BLOCK)/sim.log $(BLOCK)/ilde_block.gds $(BLOCK)/ilde_block.odb block/report.py
	$(PYTHON) block/report.py $(BLOCK) $@

update-views: views liberty verilog block
	cp $(foreach c,$(CELLS),build/lef/$(c).lef) lef/
	mkdir -p verilog lib
	cp build/verilog/*.v verilog/
	cp $(CHAR_LIBS) lib/
	cp $(BLOCK)/block.md reports/block.md

clean:
	rm -rf build

# tests and sign-off both run, so one failure does not hide the other
check: views
	@status=0; \
	$(PYTHON) magic/cells.py --check $(LIBRARY) || status=1; \
	start=$$(date +%s); \
	$(PYTEST) || status=1; \
	echo "time: tests $$(( $$(date +%s) - start )) s"; \
	$(MAKE) --no-print-directory check-signoff || status=1; \
	echo "open items (signoff/pending):"; \
	cat signoff/pending; \
	exit $$status

# every configuration runs, even after one has failed
check-signoff:
	@status=0; found=0; \
	for config in $(SIGNOFF_DIR)/*.toml; do \
		case "$$config" in *.limits.toml) continue ;; esac; \
		test -f "$$config" || continue; \
		found=$$((found + 1)); \
		start=$$(date +%s); \
		$(SIGNOFF) run "$$config" || status=1; \
		echo "time: signoff $$(basename "$$config" .toml) $$(( $$(date +%s) - start )) s"; \
	done; \
	if [ $$found -eq 0 ]; then \
		echo "make: no sign-off configuration in $(SIGNOFF_DIR)" >&2; status=1; \
	fi; \
	exit $$status
