block_dir := $(patsubst %/,%,$(dir $(lastword $(MAKEFILE_LIST))))

BLOCK_BUILD ?= build
BLOCK_CORES ?= $(shell nproc)
BLOCK_PYTHON ?= $(or $(PYTHON),.venv/bin/python)

block_out := $(BLOCK_BUILD)/block
block_flow := $(abspath $(block_out)/flow)
block_results := $(block_flow)/results/ihp-sg13g2/goguard_block/base
block_inputs := $(BLOCK_BUILD)/lef/GR_SITE.lef $(BLOCK_BUILD)/lib/goguard_typ_1p20V_25C.lib \
	$(wildcard $(BLOCK_BUILD)/lef/*.lef $(BLOCK_BUILD)/gds/*.gds $(BLOCK_BUILD)/lib/goguard_*.lib) \
	$(wildcard $(block_dir)/*.mk $(block_dir)/*.tcl $(block_dir)/*.v $(block_dir)/*.sdc $(block_dir)/*.py) \
	goguard/cells/catalogue.py

.PHONY: block
block: $(block_out)/6_final.odb $(block_out)/6_final.gds

# the flow starts afresh on every build, and MAKEFLAGS is cleared to keep the
# caller's jobs and variables out of the flow's own make
$(block_out)/6_final.odb $(block_out)/6_final.gds &: $(block_inputs)
	@test -n "$(FLOW_HOME)" || { echo "FLOW_HOME is not set"; exit 1; }
	rm -rf $(block_out)
	mkdir -p $(block_flow)
	$(BLOCK_PYTHON) $(block_dir)/overlay.py --kit $(FLOW_HOME)/platforms/ihp-sg13g2 --build $(BLOCK_BUILD)
	start=$$(date +%s); \
	cd $(block_flow) && env -u MAKEFLAGS -u MFLAGS -u MAKELEVEL make -f $(FLOW_HOME)/Makefile \
		DESIGN_CONFIG=$(abspath $(block_dir)/config.mk) BLOCK_BUILD=$(abspath $(BLOCK_BUILD)) \
		WORK_HOME=$(block_flow) FLOW_VARIANT=base NUM_CORES=$(BLOCK_CORES) > flow.log 2>&1 \
		|| { tail -40 flow.log; echo "flow failed, see $(block_flow)/flow.log"; exit 1; }; \
	echo "block flow: $$(( $$(date +%s) - start )) s on $(BLOCK_CORES) cores" | tee $(block_flow)/wall.txt
	cp $(block_results)/6_final.odb $(block_results)/6_final.gds $(block_out)/
