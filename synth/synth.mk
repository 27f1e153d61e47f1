LOGIC_RTL := rtl/synchronizer.sv rtl/row_decoder.sv rtl/refresh_sequencer.sv rtl/hilgem_ctrl.sv
SYNTH_LIBERTY ?= $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
STDCELL_SPICE ?= $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.PHONY: synth cosim logic-test function-solid

synth: build/synth/hilgem_ctrl.spice

cosim: build/cosim/function_logic.vvp build/cosim/function_host.vvp

# synthesis
build/synth/sg13g2_typ.lib: $(SYNTH_LIBERTY)
	mkdir -p $(@D)
	ln -sf $< $@

build/synth/sg13g2_ports.v: $(STDCELL_SPICE)
	mkdir -p $(@D)
	awk 'tolower($$1) == ".subckt" && NF > 4 { \
	    ports = ""; \
	    for (i = 3; i <= NF - 2; i++) ports = ports (i > 3 ? ", " : "") $$i; \
	    printf "(* blackbox *)\nmodule %s (%s);\n    inout %s;\nendmodule\n", $$2, ports, ports }' $< > $@

build/synth/hilgem_ctrl.spice: synth/hilgem_ctrl.ys $(LOGIC_RTL) build/synth/sg13g2_typ.lib build/synth/sg13g2_ports.v
	TMPDIR=/tmp yosys -q -l build/synth/hilgem_ctrl.log -s synth/hilgem_ctrl.ys
	awk '/^\.SUBCKT hilgem_ctrl / { print $$0 " VDD VSS"; next } \
	    /^X/ { $$NF = "VDD VSS " $$NF } { print }' build/synth/hilgem_ctrl.cells.spice > $@

# d_cosim images, for sim_args="$ROOT/build/cosim/..."
build/cosim/function_logic.vvp: benches/function_logic.v benches/function_host.v $(LOGIC_RTL)
	mkdir -p $(@D)
	iverilog -g2012 -o $@ -s function_logic $^

build/cosim/function_host.vvp: benches/function_host.v
	mkdir -p $(@D)
	iverilog -g2012 -o $@ -s function_host $^

# logic alone against a behavioural core
logic-test: build/logic/logic_only_tb.vvp
	vvp -n $<

build/logic/logic_only_tb.vvp: tests/logic/logic_only_tb.sv tests/logic/logic_only_core.sv $(LOGIC_RTL)
	mkdir -p $(@D)
	iverilog -g2012 -o $@ -s logic_only_tb $^

# the function bench with every row 0 and then every row 1, outside CI; the solid host is built in
# place of the checkerboard one for the run and the checkerboard host is rebuilt after it
function-solid: build
	iverilog -g2012 -DSOLID_ROWS -o build/cosim/function_logic.vvp -s function_logic benches/function_logic.v benches/function_host.v $(LOGIC_RTL)
	signoff sim signoff/hilgem.toml function --corner tt --out build/runs/function_solid_tt; \
	    status=$$?; touch benches/function_host.v; $(MAKE) -s cosim; exit $$status
