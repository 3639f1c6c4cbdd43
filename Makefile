# Isotol build: leaf netlists from xschem, the logic from Yosys, and the sign-off run

SHELL := /bin/bash
CELLS := bias envdet bbamp comp delay_cell logic_power
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
NETLISTS := $(CELLS:%=build/xschem/%.spice)

.PHONY: all netlists chain chain-transistors test signoff clean check-tools record model-parameters

all: netlists logic flow cosim layout extracted

include rtl/logic.mk
include layout/layout.mk

# CO-SIMULATED LOGIC
# The chain transients run the gate netlist in Icarus through ngspice's d_cosim.
COSIM := build/logic/isotol_logic_cosim.vvp
.PHONY: cosim
cosim: $(COSIM)

$(COSIM): rtl/isotol_logic_cosim.sv build/logic/isotol_logic.v
	@iverilog -g2012 -s isotol_logic_cosim -o $@ $^ $(LOGIC_MODELS) >build/logic/cosim.log 2>&1 \
	  || { cat build/logic/cosim.log; rm -f $@; exit 1; }

# EXTRACTED NETLISTS
# Magic's extraction of the detector, with its parallel fingers merged into one device each; the
# chain simulates it (signoff/isotol.toml, extracted).
EXTRACT_CELLS := envdet
EXTRACTED := $(EXTRACT_CELLS:%=build/extracted/%.merged.spice)
.PHONY: extracted
extracted: $(EXTRACTED)

build/extracted/%.merged.spice: build/layout/%.gds build/xschem/%.spice layout/merge.py
	@mkdir -p $(@D)
	@signoff extract signoff/$*.toml $* >build/extracted/$*.log 2>&1 || { cat build/extracted/$*.log; exit 1; }
	@python3 layout/merge.py build/extracted/$*.spice $@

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

# SCHEMATIC PLOTS
# xschem writes SVG without a display; ImageMagick draws it once each layer class of the SVG is
# written out as an inline style, as its own renderer ignores the style sheet.
SCHEMATIC_PLOTS := comp logic_power delay_cell
SCHEMATIC_VIEW_comp := 3200 740 -1200 -460 3000 500
SCHEMATIC_VIEW_logic_power := 2500 680 -1200 -500 2020 320
SCHEMATIC_VIEW_delay_cell := 4800 1360 -300 -130 6380 1770
.PHONY: schematic-plots
schematic-plots: $(SCHEMATIC_PLOTS:%=doc/%_schematic.png)

define INLINE_SVG_STYLES
import re, sys
text = open(sys.argv[1]).read()
styles = {k: " ".join(v.split()) for k, v in re.findall(r"\.(l\d+)\{([^}]*)\}", text)}
text = re.sub(r"<style.*?</style>", "", text, flags=re.S)
text = re.sub(r'class="(l\d+)"( style="([^"]*)")?',
              lambda m: 'style="%s %s"' % (styles[m.group(1)], m.group(3) or ""), text)
text = text.replace("<text ", '<text font-family="DejaVu Sans" ')
open(sys.argv[1], "w").write(text)
endef
export INLINE_SVG_STYLES

doc/%_schematic.png: xschem/%.sch
	@mkdir -p build/plots $(HOME)/.xschem
	xschem -q -x --rcfile $(XSCHEMRC) --tcl 'set dark_colorscheme 0' \
	  --command 'xschem print svg $(CURDIR)/build/plots/$*.svg $(SCHEMATIC_VIEW_$*); exit' $< \
	  >build/plots/$*.log 2>&1 || { cat build/plots/$*.log; exit 1; }
	python3 -c "$$INLINE_SVG_STYLES" build/plots/$*.svg
	convert -background white build/plots/$*.svg -flatten -colors 64 -strip \
	  -define png:exclude-chunks=date,time PNG8:$@

clean:
	rm -rf build

# MAIN JOB
# The whole chain on schematics at typical: prints the wake time in pattern periods.
chain: all
	signoff sim signoff/isotol.toml wake --corner tt --at pin_dbm=-40

signoff: all
	signoff run signoff/isotol.toml

# The settle and wake rows with the logic on transistors too, at typical (not in CI: about
# 80 minutes of one thread each). CORNER=slow_cold or fast_hot runs the attempts at the corners.
CORNER ?= tt
chain-transistors: all
	ISOTOL_LOGIC=transistors signoff sim signoff/isotol.toml settle wake --corner $(CORNER) \
	  --at pin_dbm=-40 --at thr=3 -j 2 --out build/signoff/transistors-$(CORNER)

# MODEL
# The 10 s model record of random envelopes takes 7 to 9 minutes of one thread, over the 5 that a
# sign-off bench may take, so it runs here and its result is kept in the README.
record: all
	signoff sim model/record.toml record --corner tt --at thr=12

# The logic bench runs the model with the parameters of a tt model-bench run, kept in model/
# with the plot of that run's envelope.
MODEL_RUN := build/signoff/isotol.sim.model/spec/model/tt
model-parameters: all $(PYTHON)
	signoff sim signoff/isotol.toml model --corner tt
	cp $(MODEL_RUN)/isotol_parameters.svh model/isotol_parameters.svh
	$(PYTHON) model/plot_envelope.py $(MODEL_RUN) doc/model_envelope.png

# PYTHON PACKAGES
# pytest and matplotlib go into a virtual environment of the project's own; the benches need only
# numpy, which it shares with the machine's python3.
VENV := build/venv
PYTHON := $(VENV)/bin/python
$(PYTHON): requirements.txt
	python3 -m venv --system-site-packages $(VENV)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	@touch $@

# TESTS
test: all $(PYTHON)
	$(PYTHON) -m pytest -q tests
	$(MAKE) -s logic-test

# DATASHEET
# The curves and the characteristics table of doc/datasheet.md from a named run (RUN, the sign-off
# run by default) and the datasheet's own sweeps, which RUN's figures override where both have one.
# The sweeps take about 65 thread-minutes (8 a wake level, 4.5 a window corner, 2 a listening
# point): make -j 2 datasheet-runs.
RUN ?= build/signoff/isotol
RUN_NAME ?= sign-off run
SWEEP_NAME ?= datasheet sweep
SWEEPS := wake window listen listen-supply listen-temperature
SWEEP_RUNS := $(SWEEPS:%=build/signoff/datasheet-%)
.PHONY: datasheet datasheet-runs $(SWEEPS:%=datasheet-%)

datasheet: $(PYTHON)
	$(PYTHON) doc/plots.py "$(RUN_NAME)=$(RUN)" $(SWEEP_RUNS:%=--also "$(SWEEP_NAME)=%")

datasheet-runs: $(SWEEPS:%=datasheet-%)

datasheet-wake: all
	signoff sim signoff/isotol.toml wake --corner tt --at pin_dbm=-40,-44,-46,-48,-50 --at thr=3 -j 1 \
	  --out build/signoff/datasheet-wake

datasheet-window: all
	signoff sim signoff/isotol.toml window --corner tt,slow_cold,fast_hot -j 1 --out build/signoff/datasheet-window

datasheet-listen: all
	signoff sim doc/datasheet.toml listen_core --corner tt -j 1 --out build/signoff/datasheet-listen

datasheet-listen-supply: all
	signoff sim doc/datasheet.toml listen_core --corner tt --at vdd=1.08,1.32 -j 1 --out build/signoff/datasheet-listen-supply

datasheet-listen-temperature: all
	signoff sim doc/datasheet.toml listen_core --corner tt --at temp=-20,85 -j 1 \
	  --out build/signoff/datasheet-listen-temperature
