# LAYOUT
# KLayout draws each drawn block from the kit's PCells into build/layout (never committed);
# the plots in doc/ are made from those drawings.
KLAYOUT_KIT := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
DRAWN := bbamp envdet
LAYOUTS := $(DRAWN:%=build/layout/%.gds)

.PHONY: layout layout-plots

layout: $(LAYOUTS)

build/layout/%.gds: layout/draw.py
	@mkdir -p $(@D)
	@KLAYOUT_PATH=$(KLAYOUT_KIT) klayout -zz -r layout/draw.py -rd block=$* -rd gds=$@ >build/layout/$*.log 2>&1 \
	  || { cat build/layout/$*.log; rm -f $@; exit 1; }
	@tail -1 build/layout/$*.log

layout-plots: $(DRAWN:%=doc/%_layout.png)

doc/%_layout.png: build/layout/%.gds layout/plot.py
	KLAYOUT_PATH=$(KLAYOUT_KIT) klayout -zz -r layout/plot.py -rd gds=$< -rd png=$@
