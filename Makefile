PDK ?= sky130A
MAGICRC = $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc
PYTHON ?= $(or $(PYTHON_EXE),python3)
MAGIC ?= magic
TCLSH ?= tclsh
PYTEST ?= $(PYTHON) -m pytest
SIGNOFF ?= signoff
SIGNOFF_DIR ?= signoff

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

.PHONY: all views verilog update-views check check-signoff clean

all: views verilog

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

# models of a cell that was dropped from the list or failed are removed first,
# so the rebuilt check never compares a stale one
verilog: build/verilog.stamp

build/verilog.stamp: $(DESCRIPTIONS) characterise/verilog.tcl characterise/description.tcl $(LIBRARY)
	mkdir -p build/verilog
	rm -f build/verilog/*
	$(TCLSH) characterise/verilog.tcl build/verilog $(DESCRIPTIONS)
	touch $@

update-views: views verilog
	cp $(foreach c,$(CELLS),build/lef/$(c).lef) lef/
	mkdir -p verilog
	cp build/verilog/*.v verilog/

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
