# NATEP build

# Delete the targets of a failed recipe, so that no new GDS stands beside an old netlist.
.DELETE_ON_ERROR:
.PHONY: all prims noc test signoffs clean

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

# the NOC as signed off: --cload 1p gives the default drive of 8
NOC_ARGS := noc --fclk 20e6 --cload 1p --delay-stages 4

all: prims noc

prims: $(foreach c,$(PRIMS),build/prims/$(c)/$(c).gds build/prims/$(c)/$(c).spice build/prims/$(c)/$(c).json)

# Write the stamp last, so that a half-made venv is made again.
$(STAMP): pyproject.toml
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install -e '.[test]'
	touch $@

# Hdl21 pins pydantic 2.6, so it gets a venv of its own. Remove any old venv first
# and stamp only after the import works, so that a half-made venv is made again.
HDL21_VENV  := .venv-hdl21
HDL21_STAMP := $(HDL21_VENV)/.stamp
$(HDL21_STAMP):
	rm -rf $(HDL21_VENV)
	python3 -m venv $(HDL21_VENV)
	$(HDL21_VENV)/bin/pip install hdl21==7.0.0 sky130-hdl21==7.0.0
	$(HDL21_VENV)/bin/python -c "import hdl21, sky130_hdl21"
	touch $@

# one natep run writes all three files (grouped target)
define CELL
build/prims/$(1)/$(1).gds build/prims/$(1)/$(1).spice build/prims/$(1)/$(1).json &: $(STAMP) $(HDL21_STAMP) $(SRC)
	mkdir -p build/prims
	$(NATEP) prim $(ARGS_$(1)) --name $(1) --netlister hdl21 -o build/prims/$(1)
endef
$(foreach c,$(PRIMS),$(eval $(call CELL,$(c))))

noc: build/noc/noc.gds build/noc/noc.spice build/noc/noc.json

build/noc/noc.gds build/noc/noc.spice build/noc/noc.json &: $(STAMP) $(HDL21_STAMP) $(SRC)
	mkdir -p build
	$(NATEP) block $(NOC_ARGS) --netlister hdl21 -o build/noc

# sign-offs run together, each one's output kept in one piece
SIGNOFFS := prims noc

.PHONY: $(addprefix signoff-,$(SIGNOFFS))

# Print the pending list whether or not a sign-off failed
test: all
	$(PY) -m pytest -q tests
	@status=0; $(MAKE) --no-print-directory -j -O signoffs || status=$$?; \
	echo; echo "== signoff/pending: items not met yet =="; cat signoff/pending; exit $$status

# A static pattern rule, because make finds no implicit rule for a phony target
signoffs: $(addprefix signoff-,$(SIGNOFFS))

$(addprefix signoff-,$(SIGNOFFS)): signoff-%:
	signoff run signoff/$*.toml

clean:
	rm -rf build
