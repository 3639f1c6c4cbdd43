# LOGIC
# Yosys maps the RTL to the kit's standard cells (abc wants TMPDIR); OpenROAD-flow-scripts place
# and route it (flow/run.sh); Icarus runs the bench on the RTL, the synthesised and the routed
# netlists, all with the kit's cell models (the clock gate is one).
STDCELL := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
LOGIC_MODELS := $(STDCELL)/verilog/sg13g2_stdcell.v $(STDCELL)/verilog/sg13g2_udp.v
LOGIC_NETLISTS := build/logic/isotol_logic.spice build/logic/isotol_logic.v
# the logic driven by the chain's real-number model, with the parameters of a tt model-bench run
MODEL_BENCH := model/isotol_parameters.svh rtl/tb/isotol_model_tb.sv model/isotol_model.sv

.PHONY: logic logic-test flow

logic: $(LOGIC_NETLISTS)

$(LOGIC_NETLISTS) &: rtl/isotol_logic.sv rtl/synth.tcl rtl/spice.tcl
	@mkdir -p build/logic
	@rm -f $(LOGIC_NETLISTS)
	@TMPDIR=/tmp yosys -q -l build/logic/yosys.log -c rtl/synth.tcl >/dev/null \
	  || { tail -20 build/logic/yosys.log; rm -f $(LOGIC_NETLISTS); exit 1; }
	@for netlist in $(LOGIC_NETLISTS); do \
	  test -s $$netlist || { echo "yosys wrote no $$netlist" >&2; exit 1; }; done
	@grep -E 'Chip area|cells$$|sg13g2_' build/logic/isotol_logic.stat

# ROUTED LOGIC
# the listening and power-down benches simulate the routed netlist (spice/isotol.spice)
FLOW_NETLISTS := build/flow/isotol_logic.v build/flow/isotol_logic.spice
FLOW_SOURCES := rtl/isotol_logic.sv rtl/spice.tcl $(wildcard flow/*)

flow: $(FLOW_NETLISTS)

$(FLOW_NETLISTS) &: $(FLOW_SOURCES)
	@rm -f $(FLOW_NETLISTS)
	flow/run.sh build/flow

# each run prints its own "failures = N"; a miss in any fails the target
logic-test: build/logic/isotol_logic.v build/flow/isotol_logic.v rtl/tb/isotol_logic_tb.sv rtl/tb/check.svh $(MODEL_BENCH)
	@status=0; \
	for view in rtl:rtl/isotol_logic.sv gates:build/logic/isotol_logic.v routed:build/flow/isotol_logic.v; do \
	  name=$${view%%:*}; view=$${view#*:}; \
	  echo "# $$name: $$view"; \
	  iverilog -g2012 -I rtl/tb -o build/logic/bench_$$name rtl/tb/isotol_logic_tb.sv $$view $(LOGIC_MODELS) \
	    >build/logic/bench_$$name.log 2>&1 \
	    || { cat build/logic/bench_$$name.log; echo "failures = 1"; status=1; continue; }; \
	  vvp -n build/logic/bench_$$name || status=1; \
	  echo "# $$name around the chain model"; \
	  iverilog -g2012 -I rtl/tb -s isotol_model_tb -o build/logic/model_bench_$$name $(MODEL_BENCH) $$view $(LOGIC_MODELS) \
	    >build/logic/model_bench_$$name.log 2>&1 \
	    || { cat build/logic/model_bench_$$name.log; echo "failures = 1"; status=1; continue; }; \
	  vvp -n build/logic/model_bench_$$name || status=1; \
	done; \
	exit $$status

# LAYOUT PICTURE
# the routed logic for the datasheet, scaled from the flow's own image (ImageMagick)
.PHONY: flow-picture
flow-picture: build/flow/isotol_logic.v
	convert build/flow/reports/ihp-sg13g2/isotol_logic/base/final_all.webp.png -resize 40% -colors 32 -strip \
	  -gravity south -background white -splice 0x18 -font DejaVu-Sans -pointsize 11 \
	  -annotate +0+3 'isotol_logic routed (make flow); picture by make flow-picture' doc/logic_layout.png
