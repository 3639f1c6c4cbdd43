# Isotol build: leaf netlists from xschem, the logic from Yosys, and the sign-off run

SHELL := /bin/bash
CELLS := bias envdet bbamp comp delay_cell logic_power
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
NETLISTS := $(CELLS:%=build/xschem/%.spice)

.PHONY: all netlists chain test signoff clean check-tools

all: netlists logic flow

include rtl/logic.mk

check-tools:
	@for tool in xschem ngspice yosys signoff; do \
	  command -v $$tool >/dev/null || { echo "missing tool: $$tool" >&2; exit 1; }; done
	@test -f "$(XSCHEMRC)" || { echo "missing kit file: $(XSCHEMRC) (is PDK_ROOT set?)" >&2; exit 1; }

# LEAF NETLISTS
# xschem exits 1 with no netlist when HOME has no .xschem folder, so one is made first.
netlists: check-tools $(NETLISTS)

build/xschem/%.spice: xschem/%.sch xschem/%.sym
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1' \
	  -o $(CURDIR)/build/xschem -N $*.spice $< >build/xschem/$*.log 2>&1 \
	  || { cat build/xschem/$*.log; rm -f $@; exit 1; }
	@grep -q '^\.subckt $* ' $@ || { echo "xschem wrote no .subckt $* into $@" >&2; rm -f $@; exit 1; }

clean:
	rm -rf build

# MAIN JOB
# The whole chain on schematics at typical: prints the wake time in pattern periods.
chain: all
	signoff sim signoff/isotol.toml wake --corner tt --at pin_dbm=-40

signoff: all
	signoff run signoff/isotol.toml

# TESTS
test: all
	python3 -m pytest -q tests
	$(MAKE) -s logic-test
