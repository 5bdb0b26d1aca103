CELLS := cdta zload zload_q bias dac bias_tree
BUILD := build
NETLISTS := $(CELLS:%=$(BUILD)/xschem/%.spice)
XSCHEM_HOME := $(BUILD)/xschem_home

export PDK ?= ihp-sg13g2
export PDK_ROOT ?= /opt/pdk
export FLOW_HOME ?= /opt/orfs/flow

.PHONY: all setup netlists unit signoff test trim crossings plots clean

all: setup netlists sar layout-joined

# tools of the machine image, python packages from the registry
setup:
	@for tool in ngspice xschem iverilog vvp klayout yosys openroad signoff; do \
	  command -v $$tool >/dev/null || { echo "missing tool: $$tool"; exit 1; }; done
	@test -d "$(PDK_ROOT)/ihp-sg13g2" || { echo "missing kit: $(PDK_ROOT)/ihp-sg13g2"; exit 1; }
	@test -f "$(FLOW_HOME)/Makefile" || { echo "missing OpenROAD-flow-scripts: $(FLOW_HOME)"; exit 1; }
	@python3 -c 'import numpy, pytest' 2>/dev/null || python3 -m pip install -q --disable-pip-version-check numpy pytest

unit: all sar-test
	python3 -m pytest -q tests

signoff: all
	@status=0; for config in $(filter-out %.limits.toml,$(wildcard signoff/*.toml)); do \
	  signoff run $$config | tee $(BUILD)/signoff_$$(basename $$config .toml).log; \
	  verdict=$$(tail -n 1 $(BUILD)/signoff_$$(basename $$config .toml).log); \
	  case "$$verdict" in "SIGNOFF PASS"*|"SIGNOFF OPEN"*) ;; *) status=1 ;; esac; \
	done; exit $$status

test: unit signoff

trim: all
	signoff sim signoff/scabiquad.toml trim --corner tt

# the crossings of the specification's ranges, once, outside CI; results go into the design notes
CROSSING_CORNERS := slow_cold fast_hot_low slow_mos_bcs_passives fast_mos_wcs_passives
CROSSING_BENCHES := cdta_ac stability startup trim_pvt

crossings: all
	@mkdir -p $(BUILD)/crossings
	@for bench in $(CROSSING_BENCHES); do for corner in $(CROSSING_CORNERS); do echo "$$bench $$corner"; done; done | \
	  xargs -P 4 -L 1 sh -c 'signoff sim benches/crossings.toml $$0 --corner $$1 --out $(BUILD)/crossings/$$0.$$1 \
	    > $(BUILD)/crossings/$$0.$$1.log 2>&1; echo "$$0 $$1 exit $$?"'
	@for bench in $(CROSSING_BENCHES); do for corner in $(CROSSING_CORNERS); do \
	  grep -E "^$$bench $$corner|^row " $(BUILD)/crossings/$$bench.$$corner.log || tail -n 5 $(BUILD)/crossings/$$bench.$$corner.log; \
	done; done

# the datasheet's plots, from runs of the benches at each corner; not part of CI
# signoff sim exits 1 where a row misses at that corner, so doc/plots.py, which fails on missing data, decides
PLOT_RUNS := $(BUILD)/plots

plots: all
	@python3 -c 'import matplotlib' 2>/dev/null || python3 -m pip install -q --disable-pip-version-check matplotlib
	@mkdir -p $(PLOT_RUNS)
	@for run in trim:tt codes:tt codes:slow codes:fast trim_pvt:tt trim_pvt:slow trim_pvt:fast; do \
	  bench=$${run%:*}; corner=$${run#*:}; echo "$$bench $$corner"; \
	  signoff sim signoff/scabiquad.toml $$bench --corner $$corner --out $(PLOT_RUNS)/$${bench}_$$corner \
	    > $(PLOT_RUNS)/$${bench}_$$corner.log; \
	done
	python3 doc/plots.py $(PLOT_RUNS) doc

netlists: $(NETLISTS)

$(BUILD)/xschem/%.spice: xschem/%.sch xschem/%.sym xschem/xschemrc
	@mkdir -p $(BUILD)/xschem $(XSCHEM_HOME)/.xschem
	HOME=$(abspath $(XSCHEM_HOME)) xschem -n -s -q -x --rcfile xschem/xschemrc \
	  --tcl 'set undo_type memory; set top_is_subckt 1' \
	  -o $(BUILD)/xschem -N $*.spice $<
	@grep -q '^\.subckt $* ' $@ || { echo "no .subckt $* in $@"; rm -f $@; exit 1; }

SAR_RTL := rtl/sar.sv
SAR_TESTBENCH := tests/sar/sar_tb.sv
IVERILOG := iverilog -g2012 -Wall

.PHONY: sar sar-test

sar: $(BUILD)/sar/sar.vvp $(BUILD)/sar/sar_tb.vvp

$(BUILD)/sar/sar.vvp: $(SAR_RTL)
	@mkdir -p $(@D)
	$(IVERILOG) -s sar -o $@ $(SAR_RTL)

$(BUILD)/sar/sar_tb.vvp: $(SAR_TESTBENCH) $(SAR_RTL)
	@mkdir -p $(@D)
	$(IVERILOG) -s sar_tb -o $@ $(SAR_TESTBENCH) $(SAR_RTL)

# -N turns the testbench's $stop into exit code 1
sar-test: $(BUILD)/sar/sar_tb.vvp
	@vvp -N $< > $(BUILD)/sar/sar_tb.log; status=$$?; cat $(BUILD)/sar/sar_tb.log; exit $$status

include layout/layout.mk
include model/model.mk
include flow/flow.mk

clean:
	rm -rf $(BUILD)
