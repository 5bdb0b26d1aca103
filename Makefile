CELLS := cdta zload zload_q bias dac bias_tree
BUILD := build
NETLISTS := $(CELLS:%=$(BUILD)/xschem/%.spice)
XSCHEM_HOME := $(BUILD)/xschem_home

export PDK ?= ihp-sg13g2

.PHONY: all netlists unit signoff test trim clean

all: netlists

unit: all
	python3 -m pytest -q tests

signoff: all
	@status=0; for config in $(filter-out %.limits.toml,$(wildcard signoff/*.toml)); do \
	  signoff run $$config | tee $(BUILD)/signoff_$$(basename $$config .toml).log; \
	  verdict=$$(tail -n 1 $(BUILD)/signoff_$$(basename $$config .toml).log); \
	  case "$$verdict" in "SIGNOFF PASS"|"SIGNOFF OPEN") ;; *) status=1 ;; esac; \
	done; exit $$status

test: unit signoff

trim: all
	signoff sim signoff/scabiquad.toml trim --corner tt

netlists: $(NETLISTS)

$(BUILD)/xschem/%.spice: xschem/%.sch xschem/%.sym xschem/xschemrc
	@mkdir -p $(BUILD)/xschem $(XSCHEM_HOME)/.xschem
	HOME=$(abspath $(XSCHEM_HOME)) xschem -n -s -q -x --rcfile xschem/xschemrc \
	  --tcl 'set undo_type memory; set top_is_subckt 1' \
	  -o $(BUILD)/xschem -N $*.spice $<
	@grep -q '^\.subckt $* ' $@ || { echo "no .subckt $* in $@"; rm -f $@; exit 1; }

clean:
	rm -rf $(BUILD)
