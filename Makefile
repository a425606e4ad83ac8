PDK_ROOT ?= /opt/pdk
LIBERTY  := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
CELL_MODELS := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/verilog

BUILD    := build
RTL      := rtl/ennbisect_control.sv
MODEL    := model/ennbisect_analog.sv
IVERILOG := iverilog -g2012 -Wall
VVP      := vvp -N
NGSPICE  := ngspice -b

# The stock sky130hd flow keeps probe and multi-supply (lpflow) cells out.
DONT_USE := -dont_use sky130_fd_sc_hd__probe* -dont_use sky130_fd_sc_hd__lpflow_*

.PHONY: all convert test cosim logic-bench test-logic test-cosim test-gates synth clean

VIN ?= 0.75

all: test-logic synth

# MAIN JOB
# One conversion at VIN at tt, 1.8 V, on the drawn comparator with the control
# co-simulated, and the same level on the model. It prints one line: the
# transistor code, its error against the ideal code, and the model's code and
# difference. The supply is given with VIN, because signoff sim otherwise also
# runs the 1.62 V point of the top-code row.
CONVERT_LOG := $(BUILD)/convert.log

convert: export CONVERT_VIN = $(VIN)
convert:
	@python3 -c 'import os, re, sys; vin = os.environ["CONVERT_VIN"]; \
	    ok = re.fullmatch(r"\+?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?", vin) and float(vin) <= 1.5; \
	    sys.exit(0 if ok else "make convert: VIN=" + vin + " is not a level from 0 to 1.5 V")'
	@$(MAKE) -s --no-print-directory cosim model layout
	@status=0; signoff sim signoff/ennbisect.toml convert --corner tt --at vdd=1.8 --at vin=$(VIN) \
	    --samples 0 -j 1 --out $(BUILD)/convert/run > $(CONVERT_LOG) 2>&1 || status=$$?; \
	lines=$$(grep -cE '^convert tt .*[ ,]code=' $(CONVERT_LOG)); \
	if [ $$status -ne 0 ] || [ "$$lines" != 1 ]; then \
	    cat $(CONVERT_LOG); \
	    echo "make convert: signoff sim exited with $$status and printed $$lines code lines" >&2; \
	    exit 1; \
	fi; \
	grep -E '^convert tt .*[ ,]code=' $(CONVERT_LOG)

# A bad VIN must stop make convert with its message before anything runs.
# signoff and ngspice are shadowed by stubs that leave a mark when started.
CONVERT_CHECK := $(BUILD)/convert_vin

.PHONY: test-convert-vin
test-convert-vin:
	@rm -rf $(CONVERT_CHECK) && mkdir -p $(CONVERT_CHECK)/bin
	@for tool in signoff ngspice; do \
	    printf '#!/bin/sh\ntouch "%s/started"\n' "$(abspath $(CONVERT_CHECK))" > $(CONVERT_CHECK)/bin/$$tool; \
	    chmod +x $(CONVERT_CHECK)/bin/$$tool; \
	done
	@for level in abc -0.1 2.0; do \
	    if PATH="$(abspath $(CONVERT_CHECK))/bin:$$PATH" $(MAKE) --no-print-directory convert VIN=$$level \
	        > $(CONVERT_CHECK)/out.txt 2>&1; then \
	        echo "FAIL make convert VIN=$$level succeeded"; exit 1; \
	    fi; \
	    grep -qF "VIN=$$level is not a level from 0 to 1.5 V" $(CONVERT_CHECK)/out.txt \
	        || { cat $(CONVERT_CHECK)/out.txt; echo "FAIL make convert VIN=$$level gave no VIN message"; exit 1; }; \
	    [ ! -e $(CONVERT_CHECK)/started ] || { echo "FAIL make convert VIN=$$level started a simulation"; exit 1; }; \
	    echo "PASS make convert VIN=$$level refused"; \
	done

# TESTS
test: test-logic test-cosim test-gates test-measure test-flow test-model test-convert-vin test-results

# D_COSIM
cosim: $(BUILD)/cosim/ennbisect_control.vvp

$(BUILD)/cosim/ennbisect_control.vvp: $(RTL)
	@mkdir -p $(@D)
	$(IVERILOG) -o $@ $(RTL)

# ngspice waits forever when the co-simulator cannot start, and it only warns
# when the port counts differ, so both are turned into failures here.
test-cosim: cosim
	timeout 300 $(NGSPICE) tests/logic/cosim_smoke.sp > $(BUILD)/cosim/cosim_smoke.log 2>&1
	@! grep -i 'mismatched' $(BUILD)/cosim/cosim_smoke.log
	@grep -E '^(code|decisions) = ' $(BUILD)/cosim/cosim_smoke.log

# LOGIC TESTS
# The control bench runs the control around the analog model. Both lists
# follow the design's sources, in the RTL and in the gate-level runs.
CONTROL_TB := $(MODEL) tests/logic/ennbisect_control_tb.sv
RESET_TB   := tests/logic/ennbisect_control_reset_tb.sv

$(BUILD)/logic/control_tb.vvp: $(RTL) $(CONTROL_TB)
	@mkdir -p $(@D)
	$(IVERILOG) -o $@ $^

$(BUILD)/logic/reset_tb.vvp: $(RTL) $(RESET_TB)
	@mkdir -p $(@D)
	$(IVERILOG) -o $@ $^

test-logic: $(BUILD)/logic/control_tb.vvp $(BUILD)/logic/reset_tb.vvp
	$(VVP) $(BUILD)/logic/control_tb.vvp
	$(VVP) $(BUILD)/logic/reset_tb.vvp

# The configuration's logic bench runs the same testbenches and reports their
# counts as figures, so a failing check is a measured miss and not a crash.
logic-bench: $(BUILD)/logic/control_tb.vvp $(BUILD)/logic/reset_tb.vvp
	-@$(VVP) $(BUILD)/logic/control_tb.vvp
	-@$(VVP) $(BUILD)/logic/reset_tb.vvp

# SYNTHESIS
synth: $(BUILD)/synth/ennbisect_control.v

$(BUILD)/synth/ennbisect_control.v: $(RTL)
	@mkdir -p $(@D)
	yosys -q -l $(BUILD)/synth/yosys.log -p "read_liberty -lib $(LIBERTY); \
	    read_slang $(RTL); \
	    synth -top ennbisect_control -flatten; \
	    dfflibmap -liberty $(LIBERTY) $(DONT_USE); \
	    abc -liberty $(LIBERTY) $(DONT_USE); \
	    opt_clean -purge; \
	    check -assert; \
	    select -assert-none t:\$$*; \
	    tee -q -o $(BUILD)/synth/stat.txt stat -liberty $(LIBERTY); \
	    write_verilog -noattr $@.tmp"
	mv $@.tmp $@
	@awk '$$NF == "cells" { print "cells = " $$1 }' $(BUILD)/synth/stat.txt

# Runs the same testbenches on the mapped netlist with the kit's cell models,
# one unit delay a cell, so the checks wait 20 ns after each clock edge.
GATE_SOURCES := $(CELL_MODELS)/primitives.v $(CELL_MODELS)/sky130_fd_sc_hd.v
GATE_FLAGS   := -DFUNCTIONAL -DUNIT_DELAY=\#1

test-gates: $(BUILD)/synth/ennbisect_control.v
	@mkdir -p $(BUILD)/gates
	iverilog -g2012 $(GATE_FLAGS) -Pennbisect_control_tb.SETTLE=20 \
	    -o $(BUILD)/gates/control_tb.vvp $(GATE_SOURCES) $< $(CONTROL_TB)
	iverilog -g2012 $(GATE_FLAGS) -Pennbisect_control_reset_tb.SETTLE=20 \
	    -o $(BUILD)/gates/reset_tb.vvp $(GATE_SOURCES) $< $(RESET_TB)
	$(VVP) $(BUILD)/gates/control_tb.vvp
	$(VVP) $(BUILD)/gates/reset_tb.vvp

clean:
	rm -rf $(BUILD)/cosim $(BUILD)/logic $(BUILD)/synth $(BUILD)/gates

# MEASUREMENT TESTS
# The benches' own measurements on ideal stand-ins, without transistor models.
.PHONY: test-measure
test-measure: cosim
	python3 tests/measure/check_benches.py

# MODEL
# The real-number model of the analog level with the control RTL, one
# conversion a run (+vin=V) or a ramp (+ramp=N), from a parameter file
# (+params=FILE). The convert and linearity benches run this build.
.PHONY: model test-model
model: $(BUILD)/model/ennbisect_model.vvp

$(BUILD)/model/ennbisect_model.vvp: $(MODEL) model/ennbisect_model.sv $(RTL)
	@mkdir -p $(@D)
	$(IVERILOG) -o $@ $^

$(BUILD)/model/analog_tb.vvp: $(MODEL) tests/logic/ennbisect_analog_tb.sv
	@mkdir -p $(@D)
	$(IVERILOG) -o $@ $^

test-model: model $(BUILD)/model/analog_tb.vvp
	$(VVP) $(BUILD)/model/analog_tb.vvp
	python3 model/check_model.py
	python3 benches/linearity.py --self-test

# ROUTED BLOCK
# The control RTL through the stock OpenROAD flow for sky130hd, timed at the
# slow and fast corners and simulated as routed. Its parsers have their own
# tests on written report excerpts.
.PHONY: flow test-flow
flow:
	python3 flow/run_flow.py

test-flow:
	python3 tests/measure/check_flow.py

# CROSSINGS
# Each block's shortest bench once at every crossing of crossings/crossings.toml,
# outside CI, and the wake-up at three levels and three clock phases. signoff
# sim exits with 1 when a row misses, and every row line is kept, the misses
# too. The model is not judged here. Corners are separate targets, so make -j
# runs several of them at once. CROSSING_BENCHES picks some of the benches,
# and a crossing's rows.txt then gathers the row lines of every bench run so
# far.
CROSSINGS := ff_hot_low ss_hot_low ff_cold_high ss_cold_high \
	ss_cold_low_rc ss_hot_low_rc ff_cold_high_rc ff_hot_high_rc \
	sf_cold sf_hot fs_cold fs_hot
CROSSING_BENCHES ?= divider cdac hold startup powerdown stability window convert wakeup
CROSSING_LEVELS := 0.0,1.494141,1.5
CROSSING_WAKE_LEVELS := 0.0,0.744141,1.494141
CROSSING_WAKE_PHASES := 2,50,98
JOBS ?= 1
CROSSING_ROWS := $(CROSSINGS:%=$(BUILD)/crossings/%/rows.txt)

.PHONY: crossings
crossings: $(CROSSING_ROWS)
	@cat $^ > $(BUILD)/crossings/rows.txt
	@cat $(BUILD)/crossings/rows.txt

$(BUILD)/crossings/%/rows.txt: cosim
	@mkdir -p $(@D)
	@for bench in $(CROSSING_BENCHES); do \
	    case $$bench in \
	        convert) points="--at vin=$(CROSSING_LEVELS)" ;; \
	        wakeup) points="--at vin=$(CROSSING_WAKE_LEVELS) --at phase_ns=$(CROSSING_WAKE_PHASES)" ;; \
	        *) points="" ;; \
	    esac; \
	    rm -rf $(@D)/$$bench $(@D)/$$bench.rows; \
	    status=0; \
	    signoff sim crossings/crossings.toml $$bench --corner $* --samples 0 $$points \
	        -j $(JOBS) --out $(@D)/$$bench > $(@D)/$$bench.txt 2>&1 || status=$$?; \
	    [ $$status -le 1 ] || { echo "$$bench at $* did not run (exit $$status)" >&2; exit 1; }; \
	    grep -E '^row ' $(@D)/$$bench.txt | grep -v '^row model_agreement,' | sed 's/^/$* /' \
	        > $(@D)/$$bench.rows; \
	done
	@cat $(@D)/*.rows > $@

# SENSITIVITY
# Each window_core device's share of the window's mismatch, 1 mV in series
# with its gate times its sigma, at three common modes, outside CI.
SENSITIVITY_CORNER ?= tt
SENSITIVITY_VCM ?= 0.1,0.75,1.4

.PHONY: sensitivity
sensitivity:
	python3 benches/sensitivity.py --self-test
	@mkdir -p $(BUILD)/sensitivity
	python3 benches/sensitivity.py --corner $(SENSITIVITY_CORNER) --vcm $(SENSITIVITY_VCM) \
	    --jobs 3 --out $(BUILD)/sensitivity/$(SENSITIVITY_CORNER) > $(BUILD)/sensitivity/$(SENSITIVITY_CORNER).txt
	@cat $(BUILD)/sensitivity/$(SENSITIVITY_CORNER).txt

# LAYOUT
.PHONY: layout
PYTHON_EXE ?= python3

layout: $(BUILD)/layout/window_core.gds

# The script draws from the comparator netlist and writes only under build/.
$(BUILD)/layout/window_core.gds: layout/window_core.py cells/window_core.spice
	@mkdir -p $(@D)
	$(PYTHON_EXE) layout/window_core.py cells/window_core.spice $@

# DATASHEET
# The plots from the run folders of a sign-off run (RUN, by default this
# checkout's last one) and the layout picture. doc/plots.py needs matplotlib,
# which CI does not install. The results tables of the README and the
# datasheet are written from the same run.
RUN ?= $(BUILD)/signoff

.PHONY: plots results test-results
plots: layout
	$(PYTHON_EXE) layout/picture.py $(BUILD)/layout/window_core.gds doc/window_core_layout.png
	python3 doc/plots.py --run $(RUN)/ennbisect

results:
	python3 doc/results.py --run $(RUN)

test-results:
	python3 doc/results.py --self-test
