FLOW_BUILD := $(BUILD)/flow
FLOW_RESULTS := $(FLOW_BUILD)/results/ihp-sg13g2/sar/base
FLOW_SOURCES := rtl/sar.sv flow/config.mk flow/sar.sdc flow/post_cts.tcl flow/make_tracks.tcl flow/fastroute.tcl

.PHONY: flow flow-clean

all: flow

flow: $(FLOW_RESULTS)/6_final.odb

# the stock flow runs from its own build folder, so that nothing lands beside the kit
$(FLOW_RESULTS)/6_final.odb: $(FLOW_SOURCES)
	rm -rf $(FLOW_BUILD)
	mkdir -p $(FLOW_BUILD)
	cd $(FLOW_BUILD) && $(MAKE) --no-print-directory -f $(FLOW_HOME)/Makefile \
	  DESIGN_CONFIG=$(abspath flow/config.mk) WORK_HOME=. finish > flow.log 2>&1 \
	  || { tail -n 40 flow.log; exit 1; }
	@test -s $@ && test -s $(FLOW_RESULTS)/6_final.spef

flow-clean:
	rm -rf $(FLOW_BUILD)
