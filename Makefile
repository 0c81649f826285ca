PDK ?= sky130A
MAGICRC = $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc
PYTHON ?= $(or $(PYTHON_EXE),python3)

CELLS = ilde_ha_1 ilde_tap_1 ilde_fill_1 ilde_fill_4
MAGS = $(foreach c,$(CELLS),cells/$(c)/$(c).mag)

.PHONY: all views update-views check clean

all: views

views: build/views.stamp

build/views.stamp: $(MAGS) magic/views.tcl
	@test -n "$(PDK_ROOT)" || { echo "make: PDK_ROOT is not set" >&2; exit 1; }
	mkdir -p build
	CELLS="$(CELLS)" magic -dnull -noconsole -rcfile $(MAGICRC) magic/views.tcl </dev/null >build/views.log 2>&1 \
		|| { tail -20 build/views.log >&2; exit 1; }
	@for c in $(CELLS); do test -s build/gds/$$c.gds && test -s build/lef/$$c.lef \
		|| { echo "make: views of $$c were not written, see build/views.log" >&2; exit 1; }; done
	touch $@

update-views: views
	cp $(foreach c,$(CELLS),build/lef/$(c).lef) lef/

clean:
	rm -rf build

# tests and sign-off both run, so one failure does not hide the other
check: views
	@status=0; \
	start=$$(date +%s); \
	$(PYTHON) tests/run.py || status=1; \
	echo "time: tests $$(( $$(date +%s) - start )) s"; \
	start=$$(date +%s); \
	signoff run signoff/ilde.toml || status=1; \
	echo "time: signoff $$(( $$(date +%s) - start )) s"; \
	echo "open items (signoff/pending):"; \
	cat signoff/pending; \
	exit $$status
