# LOGIC
# Yosys maps the RTL to the kit's standard cells (abc wants TMPDIR); OpenROAD-flow-scripts place
# and route it (flow/run.sh); Icarus runs the bench on the RTL, the synthesised and the routed
# netlists, all with the kit's cell models (the clock gate is one).
STDCELL := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
LOGIC_MODELS := $(STDCELL)/verilog/sg13g2_stdcell.v $(STDCELL)/verilog/sg13g2_udp.v
LOGIC_NETLISTS := build/logic/isotol_logic.spice build/logic/isotol_logic.v
# the logic driven by the chain's real-number model, with the parameters of a tt model-bench run
MODEL_BENCH := model/isotol_parameters.svh rtl/tb/isotol_model_tb.sv model/isotol_model.sv

.PHONY: logic logic-bench logic-test flow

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

# each run prints its own "failures = N", which the sign-off judges (logic-bench). A run that does not
# build, stops or prints no count prints "failures = 1" and fails the target: it could not run.
# logic-test (make test) also fails on any miss.
logic-bench: build/logic/isotol_logic.v build/flow/isotol_logic.v rtl/tb/isotol_logic_tb.sv rtl/tb/check.svh $(MODEL_BENCH)
	@status=0; \
	for view in rtl:rtl/isotol_logic.sv gates:build/logic/isotol_logic.v routed:build/flow/isotol_logic.v; do \
	  name=$${view%%:*}; view=$${view#*:}; \
	  for bench in bench:isotol_logic_tb:rtl/tb/isotol_logic_tb.sv model_bench:isotol_model_tb:"$(MODEL_BENCH)"; do \
	    run=$${bench%%:*}_$$name; top=$${bench#*:}; sources=$${top#*:}; top=$${top%%:*}; \
	    echo "# $$run: $$top around $$view"; \
	    iverilog -g2012 -I rtl/tb -s $$top -o build/logic/$$run $$sources $$view $(LOGIC_MODELS) \
	      >build/logic/$$run.log 2>&1 \
	      || { cat build/logic/$$run.log; echo "failures = 1"; status=1; continue; }; \
	    vvp -n build/logic/$$run >build/logic/$$run.out 2>&1; code=$$?; cat build/logic/$$run.out; \
	    if [ $$code -ne 0 ] || ! grep -q '^failures = [0-9]' build/logic/$$run.out; then \
	      echo "# $$run: vvp exited with $$code or printed no count"; echo "failures = 1"; status=1; fi; \
	  done; \
	done; \
	exit $$status

logic-test:
	@$(MAKE) -s logic-bench >build/logic/logic-test.out 2>&1; status=$$?; cat build/logic/logic-test.out; \
	if [ $$status -ne 0 ] || grep -q '^failures = [1-9]' build/logic/logic-test.out; then \
	  echo "logic-test: a logic bench missed a check or could not run" >&2; exit 1; fi

# LAYOUT PICTURE
# the routed logic for the datasheet, scaled from the flow's own image (ImageMagick)
.PHONY: flow-picture
flow-picture: build/flow/isotol_logic.v
	convert build/flow/reports/ihp-sg13g2/isotol_logic/base/final_all.webp.png -resize 40% -colors 32 -strip \
	  -gravity south -background white -splice 0x18 -font DejaVu-Sans -pointsize 11 \
	  -annotate +0+3 'isotol_logic routed (make flow); picture by make flow-picture' doc/logic_layout.png
