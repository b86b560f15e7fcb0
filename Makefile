# NATEP build

# Delete the targets of a failed recipe, so that no new GDS stands beside an old netlist.
.DELETE_ON_ERROR:
.PHONY: all prims test clean

VENV  := .venv
STAMP := $(VENV)/.stamp
PY    := $(VENV)/bin/python
NATEP := $(VENV)/bin/natep

# every cell depends on every natep source
SRC := pyproject.toml $(wildcard natep/*.py natep/*/*.py)

# cells of signoff/prims.toml
PRIMS := nfet_w1_f2 pfet_w1_f2 inv_1 inv_delay inv_8 nand2_1 nand3_1 flop sync2
ARGS_nfet_w1_f2 := nfet --w 1 --l 0.15 --fingers 2
ARGS_pfet_w1_f2 := pfet --w 1 --l 0.15 --fingers 2
ARGS_inv_1     := inv --wn 0.42 --wp 0.84 --l 0.15 --fingers 1
ARGS_inv_delay := inv --wn 0.42 --wp 0.84 --l 1.0 --fingers 1
ARGS_inv_8     := inv --wn 0.84 --wp 1.68 --l 0.15 --fingers 4
ARGS_nand2_1   := nand --inputs 2 --wn 0.84 --wp 0.84 --l 0.15
ARGS_nand3_1   := nand --inputs 3 --wn 1.26 --wp 0.84 --l 0.15
ARGS_flop      := flop --wn 0.84 --wp 0.84 --l 0.15
ARGS_sync2     := sync2 --wn 0.84 --wp 0.84 --l 0.15

all: prims

prims: $(foreach c,$(PRIMS),build/prims/$(c)/$(c).gds build/prims/$(c)/$(c).spice build/prims/$(c)/$(c).json)

# Write the stamp last, so that a half-made venv is made again.
$(STAMP): pyproject.toml
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install -e '.[test]'
	touch $@

# one natep run writes all three files (grouped target)
define CELL
build/prims/$(1)/$(1).gds build/prims/$(1)/$(1).spice build/prims/$(1)/$(1).json &: $(STAMP) $(SRC)
	mkdir -p build/prims
	$(NATEP) prim $(ARGS_$(1)) --name $(1) -o build/prims/$(1)
endef
$(foreach c,$(PRIMS),$(eval $(call CELL,$(c))))

test: all
	$(PY) -m pytest -q tests
	signoff run signoff/prims.toml
	@echo
	@echo "== signoff/pending: items not met yet =="
	@cat signoff/pending

clean:
	rm -rf build
