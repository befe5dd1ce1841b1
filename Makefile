SHELL := /bin/bash
PYTHON := .venv/bin/python
STAMP := .venv/.installed
CONFIG := signoff/goguard.toml
JOBS ?= $(shell nproc)
SOURCES := $(shell find goguard -name '*.py') pyproject.toml
SCHEMATICS := $(wildcard cells/*.spice)

export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2

.PHONY: kit all gds lef extract lib verilog views guard interpolation energy check test signoff pending report clean

all: views block

kit:
	@test -d "$(PDK_ROOT)/$(PDK)" || { echo "no $(PDK) kit under $(PDK_ROOT)" >&2; exit 1; }

$(STAMP): pyproject.toml
	python3 -m venv .venv
	.venv/bin/pip install --quiet --no-cache-dir -e '.[test]'
	touch $@

build/gds/.built: $(STAMP) $(SOURCES)
	$(PYTHON) -m goguard.build gds --out build/gds
	touch $@

build/lef/GR_SITE.lef: build/gds/.built
	$(PYTHON) -m goguard.build lef --gds build/gds --out build/lef

build/extracted/.built: build/gds/.built $(SCHEMATICS) $(CONFIG)
	signoff extract $(CONFIG)
	touch $@

# one run writes the row and MCML Liberty of both corners; MCML areas come from the built LEF
build/lib/goguard_typ_1p20V_25C.lib: build/extracted/.built build/lef/GR_SITE.lef $(CONFIG)
	$(PYTHON) -m goguard.characterise --netlists build/extracted --lef build/lef --config $(CONFIG) --out build/lib --runs build/char --jobs $(JOBS)

build/verilog/.built: build/lib/goguard_typ_1p20V_25C.lib
	$(PYTHON) -m goguard.views.verilog $< build/lib/goguard_mcml_typ_1p20V_25C.lib --out build/verilog
	touch $@

gds: build/gds/.built
lef: build/lef/GR_SITE.lef
extract: build/extracted/.built
lib: build/lib/goguard_typ_1p20V_25C.lib
verilog: build/verilog/.built
views: lef lib verilog

include block/block.mk

# own guard ring deck on every cell, abutted rows and the routed block
GUARD_REPORT ?= build/guard/guard.txt
guard: build/gds/.built block
	$(PYTHON) -m goguard.guard --gds build/gds --block build/block/6_final.gds --out build/guard --report $(GUARD_REPORT) --jobs $(JOBS)

# row Liberty between its index points, and each edge's energy against its own bench
INTERPOLATION_REPORT ?= build/interpolation/interpolation.txt
interpolation: lib
	$(PYTHON) -m goguard.characterise.interpolation --lib build/lib --netlists build/extracted --runs build/interpolation --report $(INTERPOLATION_REPORT) --pending signoff/pending --jobs $(JOBS)

energy: lib
	$(PYTHON) -m goguard.characterise.edge_energy --liberty build/lib/goguard_typ_1p20V_25C.lib --netlists build/extracted --runs build/edge_energy/typ_1p20V_25C --jobs $(JOBS)
	$(PYTHON) -m goguard.characterise.edge_energy --liberty build/lib/goguard_slow_1p08V_125C.lib --netlists build/extracted --runs build/edge_energy/slow_1p08V_125C --jobs $(JOBS)

# one test file per worker, so a module's fixtures are built once
test: $(STAMP)
	$(PYTHON) -m pytest -q -n $(JOBS) --dist loadfile

signoff:
	signoff run $(CONFIG)

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

check: all guard interpolation energy test signoff pending

# comparison with the kit's inverter, not part of check
report: extract
	signoff extract $(CONFIG) sg13g2_inv_1
	$(PYTHON) -m goguard.study.kit_compare --out reports/gr_inv_x1_vs_kit.md

clean:
	rm -rf build
