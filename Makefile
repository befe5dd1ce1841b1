SHELL := /bin/bash
PYTHON := .venv/bin/python
STAMP := .venv/.installed
CORNERS := typ_1p20V_25C slow_1p08V_125C
TYPICAL := typ_1p20V_25C
CONFIG := signoff/goguard.toml
JOBS ?= $(shell nproc)

export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2

.PHONY: all gds lef extract lib verilog views check test signoff pending clean

all: views block

$(STAMP): pyproject.toml
	python3 -m venv .venv
	.venv/bin/pip install --quiet --no-cache-dir -e '.[test]'
	touch $@

gds: $(STAMP)
	$(PYTHON) -m goguard.build gds --out build/gds

lef: gds
	$(PYTHON) -m goguard.build lef --gds build/gds --out build/lef

extract: gds
	signoff extract $(CONFIG)

lib: extract
	$(PYTHON) -m goguard.characterise --netlists build/extracted --jobs $(JOBS) \
	    $(foreach corner,$(CORNERS),--corner $(corner)) --out build/lib

verilog: lib
	$(PYTHON) -m goguard.views.verilog build/lib/goguard_$(TYPICAL).lib --out build/verilog

views: lef lib verilog

include block/block.mk

test: $(STAMP)
	$(PYTHON) -m pytest -q

signoff:
	signoff run $(CONFIG)

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

check: all test signoff pending

clean:
	rm -rf build
