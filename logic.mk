# ------------------------------------------------------------------
# logic.mk                 test logic netlist and co-simulation build
# ------------------------------------------------------------------

# ==================================================================
# Paths and tools
# ==================================================================

LOGIC_ROOT      := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
LOGIC_BUILD     := $(LOGIC_ROOT)/build/logic
LOGIC_RTL       := $(LOGIC_ROOT)/rtl
PDK_ROOT        ?= /opt/pdk
LOGIC_KIT_SPICE := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

YOSYS           ?= yosys
IVERILOG        ?= iverilog

LOGIC_CELLS     := buf_1 clkbuf_2 clkbuf_4 dlclkp_1 dlclkp_4 dfxtp_1 dfrbp_1

FRONT_SPICE     := $(LOGIC_ROOT)/cells/wr_test_front.spice
FRONT_PORTS     := vddl vss $(addprefix tap,$(shell seq 0 39)) ref_clk en \
                   $(addprefix smp,$(shell seq 0 39)) div4
COSIM_VVP       := $(LOGIC_BUILD)/wr_test_ctrl_cosim.vvp

.PHONY: logic-spice logic-cosim logic-clean

logic-spice: $(FRONT_SPICE)

logic-cosim: $(COSIM_VVP)

logic-clean:
	rm -rf $(LOGIC_BUILD)

# ==================================================================
# Kit cell stubs
# ==================================================================

# Blackbox modules are made from the kit's own subcircuit lines, so
# write_spice lists every pin in the order the kit's SPICE expects.
$(LOGIC_BUILD)/kit_cells.v: $(LOGIC_KIT_SPICE) $(LOGIC_ROOT)/logic.mk | $(LOGIC_BUILD)
	awk -v cells="$(LOGIC_CELLS)" ' \
	    BEGIN { n = split(cells, c, " "); \
	            for (i = 1; i <= n; i++) want["sky130_fd_sc_hd__" c[i]] = 1 } \
	    $$1 == ".subckt" && ($$2 in want) { \
	        printf "(* blackbox *)\nmodule %s (", $$2; \
	        for (i = 3; i <= NF; i++) printf "%s%s", $$i, (i < NF ? ", " : ""); \
	        print ");"; \
	        for (i = 3; i <= NF; i++) { \
	            d = "input"; \
	            if ($$i ~ /^(VPWR|VGND|VPB|VNB)$$/) d = "inout"; \
	            if ($$i ~ /^(X|Y|Q|Q_N|GCLK)$$/) d = "output"; \
	            print "    " d " " $$i ";" } \
	        print "endmodule\n"; found++ } \
	    END { if (found != n) { print "kit cell missing" > "/dev/stderr"; exit 1 } }' \
	    $< > $@

# ==================================================================
# Front end transistor view
# ==================================================================

# write_spice writes the top module as a bare netlist, so the top
# attribute is cleared to get a subcircuit. Bus bits come out as
# tap.N and are renamed to the scalar ports of the cell.
$(FRONT_SPICE): $(LOGIC_RTL)/wr_test_front.sv $(LOGIC_BUILD)/kit_cells.v
	TMPDIR=/tmp $(YOSYS) -q -l $(LOGIC_BUILD)/wr_test_front.yosys.log -p " \
	    read_slang -D USE_POWER_PINS $(LOGIC_BUILD)/kit_cells.v $< --top wr_test_front; \
	    hierarchy -top wr_test_front; \
	    check -assert; \
	    setattr -mod -unset top wr_test_front; \
	    write_spice $(LOGIC_BUILD)/wr_test_front.raw.spice"
	{ echo "* Generated from rtl/wr_test_front.sv by yosys write_spice (make logic-spice), do not edit"; \
	  echo "* ------------------------------------------------------------------"; \
	  echo "* wr_test_front.spice      test front end on sky130_fd_sc_hd cells"; \
	  echo "* ------------------------------------------------------------------"; \
	  echo "* Kit cells come from sky130_fd_sc_hd.spice, included by the deck"; \
	  echo; \
	  sed -n '/^\.SUBCKT/,/^\.ENDS/p' $(LOGIC_BUILD)/wr_test_front.raw.spice \
	  | sed -e 's/\<\(tap\|smp\)\.\([0-9][0-9]*\)\>/\1\2/g' \
	        -e 's/\.\([0-9][0-9]*\)\>/_\1/g' \
	        -e 's/^\.SUBCKT/.subckt/' -e 's/^\.ENDS.*/.ends/'; \
	} > $@.tmp
	@# subcircuit ports, exactly as the benches instantiate them
	@grep -qx '.subckt wr_test_front $(FRONT_PORTS)' $@.tmp \
	    || { echo "wr_test_front ports out of order" >&2; rm -f $@.tmp; exit 1; }
	@# every cell pin checked against the kit's pin list, supplies first
	@awk 'FNR == NR { if ($$1 == ".subckt") { pins[$$2] = NF - 2; \
	                      for (i = 3; i <= NF; i++) pin[$$2, i - 2] = $$i }; next } \
	     /^X/ { cell = $$NF; \
	            if (!(cell in pins) || NF - 2 != pins[cell]) { print "pin count: " $$0; bad++; next } \
	            for (i = 2; i < NF; i++) { \
	                p = pin[cell, i - 1]; \
	                power = (p == "VPWR" || p == "VPB") ? "vddl" : \
	                        (p == "VGND" || p == "VNB") ? "vss" : ""; \
	                if (power != "" && $$i != power) { print "supply pin " p ": " $$0; bad++ } \
	                if (power == "" && ($$i == "vddl" || $$i == "vss")) { print "signal pin " p ": " $$0; bad++ } } } \
	     END { exit bad > 0 }' $(LOGIC_KIT_SPICE) $@.tmp \
	    || { rm -f $@.tmp; exit 1; }
	mv $@.tmp $@

# ==================================================================
# Controller for ngspice d_cosim
# ==================================================================

# Icarus runs the controller inside ngspice through ivlng.so. The
# scalar-port top comes first so that its timescale covers both files.
$(COSIM_VVP): $(LOGIC_RTL)/wr_test_ctrl_cosim.sv $(LOGIC_RTL)/wr_test_ctrl.sv | $(LOGIC_BUILD)
	$(IVERILOG) -g2012 -Wall -Wno-timescale \
	    -s wr_test_ctrl_cosim -o $@ $^

$(LOGIC_BUILD):
	mkdir -p $@

# ==================================================================
# Self-checking bench in Verilator
# ==================================================================

LOGIC_KIT_VERILOG := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/verilog
LOGIC_BENCH_DIR   := $(LOGIC_ROOT)/benches/logic
LOGIC_OUT         ?= $(LOGIC_BUILD)/bench
LOGIC_SOURCES     := $(LOGIC_RTL)/wr_test_logic.sv $(LOGIC_RTL)/wr_test_front.sv $(LOGIC_RTL)/wr_test_ctrl.sv
VERILATOR         ?= verilator

# The kit's cells are built as functional models without delays, and
# their own lint warnings are not ours. The two include guards keep
# the kit's flop and latch tables out, and kit_primitives.sv stands in.
VERILATOR_FLAGS := --cc --exe --build -j 1 --x-assign unique --x-initial unique \
                   -DFUNCTIONAL -DUNIT_DELAY= --timescale-override 1ps/1fs \
                   -DSKY130_FD_SC_HD__UDP_DFF_P_V -DSKY130_FD_SC_HD__UDP_DFF_PR_V \
                   -DSKY130_FD_SC_HD__UDP_DLATCH_P_V \
                   -Wno-fatal -Wno-lint -Wno-style -CFLAGS -O1 --top-module wr_logic_bench_top
LOGIC_BENCH_FILES := $(LOGIC_BENCH_DIR)/kit_primitives.sv $(LOGIC_BENCH_DIR)/wr_logic_bench_top.sv \
                     $(LOGIC_BENCH_DIR)/wr_logic_bench.cpp

.PHONY: logic-check logic-bench

# both runs of bench logic, into LOGIC_OUT
logic-check: logic-bench logic-reset

logic-bench: $(LOGIC_OUT)/bench.log

$(LOGIC_OUT)/bench.log: $(LOGIC_OUT)/wr_logic_bench
	$< > $@.tmp
	mv $@.tmp $@

$(LOGIC_OUT)/wr_logic_bench: $(LOGIC_SOURCES) $(LOGIC_BENCH_FILES) $(LOGIC_ROOT)/logic.mk
	mkdir -p $(LOGIC_OUT)
	$(VERILATOR) $(VERILATOR_FLAGS) --Mdir $(LOGIC_OUT)/verilated -o $@ \
	    $(LOGIC_KIT_VERILOG)/primitives.v $(LOGIC_KIT_VERILOG)/sky130_fd_sc_hd.v \
	    $(LOGIC_SOURCES) $(LOGIC_BENCH_FILES) \
	    > $(LOGIC_OUT)/verilator.log 2>&1 || { tail -40 $(LOGIC_OUT)/verilator.log; exit 1; }

# ==================================================================
# Reset test in Icarus
# ==================================================================

LOGIC_LIB_TT := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
RESET_TEST   := $(LOGIC_BENCH_DIR)/wr_reset_test.sv
RESET_KIT    := $(LOGIC_KIT_VERILOG)/primitives.v $(LOGIC_KIT_VERILOG)/sky130_fd_sc_hd.v

.PHONY: logic-reset

logic-reset: $(LOGIC_OUT)/reset.log

$(LOGIC_OUT)/reset.log: $(LOGIC_OUT)/reset_netlist.vvp $(LOGIC_OUT)/reset_rtl.vvp
	{ vvp -n $(LOGIC_OUT)/reset_netlist.vvp && vvp -n $(LOGIC_OUT)/reset_rtl.vvp; } > $@.tmp
	mv $@.tmp $@

# Gate netlist of the whole block, kit cells throughout. The low-power
# cells are left out as the flow leaves them out.
$(LOGIC_OUT)/wr_test_logic_gates.v: $(LOGIC_SOURCES) $(LOGIC_ROOT)/logic.mk
	mkdir -p $(LOGIC_OUT)
	TMPDIR=/tmp $(YOSYS) -q -l $(LOGIC_OUT)/gates.yosys.log -p " \
	    read_liberty -lib $(LOGIC_LIB_TT); \
	    read_slang $(LOGIC_SOURCES) --top wr_test_logic; \
	    synth -top wr_test_logic -flatten; \
	    dfflibmap -liberty $(LOGIC_LIB_TT) -dont_use *lpflow*; \
	    abc -liberty $(LOGIC_LIB_TT) -dont_use *lpflow*; \
	    hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO; \
	    opt_clean; \
	    check -assert; \
	    write_verilog -noattr $@"

$(LOGIC_OUT)/reset_netlist.vvp: $(RESET_TEST) $(LOGIC_OUT)/wr_test_logic_gates.v
	$(IVERILOG) -g2012 -Wno-timescale -DFUNCTIONAL -DUNIT_DELAY= -s wr_reset_test -o $@ \
	    $(RESET_TEST) $(LOGIC_OUT)/wr_test_logic_gates.v $(RESET_KIT) > $@.log 2>&1 \
	    || { cat $@.log; exit 1; }

$(LOGIC_OUT)/reset_rtl.vvp: $(RESET_TEST) $(LOGIC_SOURCES) $(LOGIC_ROOT)/logic.mk
	mkdir -p $(LOGIC_OUT)
	$(IVERILOG) -g2012 -Wno-timescale -DFUNCTIONAL -DUNIT_DELAY= -DRTL -s wr_reset_test -o $@ \
	    $(RESET_TEST) $(LOGIC_SOURCES) $(RESET_KIT) > $@.log 2>&1 \
	    || { cat $@.log; exit 1; }

# ==================================================================
# Stock OpenROAD flow
# ==================================================================

.PHONY: logic-flow

logic-flow:
	$(LOGIC_ROOT)/flow/run_flow.sh
