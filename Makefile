# NATEP build

# Delete the targets of a failed recipe, so that no new GDS stands beside an old netlist.
.DELETE_ON_ERROR:
.PHONY: all prims noc test pytest signoffs clean

VENV  := .venv
STAMP := $(VENV)/.stamp
PY    := $(VENV)/bin/python
# natep from this tree, ahead of the venv's editable install, which points at the tree
# that made the venv (a copy of the project would otherwise build from the original)
NATEP := PYTHONPATH=$(CURDIR) $(VENV)/bin/natep

# every cell depends on every natep source
SRC := pyproject.toml $(wildcard natep/*.py natep/*/*.py)

# cells of signoff/prims.toml
PRIMS := nfet_w1_f2 pfet_w1_f2 inv_1 inv_delay inv_8 nand2_1 nand3_1 flop sync2 pairp_w4_m4 pair_w5_m8 mirror centroid_w1_m8 centroid_w4_m16 mim_w5 mim_w20_l10 cpair_w5_r1 cpair_w4_r2 pnp pnp_r8 res_w035_l10 res_w141_l20_s4 rpair_w141_r4 rpair_w069_r2
ARGS_nfet_w1_f2 := nfet --w 1 --l 0.15 --fingers 2
ARGS_pfet_w1_f2 := pfet --w 1 --l 0.15 --fingers 2
ARGS_inv_1     := inv --wn 0.42 --wp 0.84 --l 0.15 --fingers 1
ARGS_inv_delay := inv --wn 0.42 --wp 0.84 --l 1.0 --fingers 1
ARGS_inv_8     := inv --wn 0.84 --wp 1.68 --l 0.15 --fingers 4
ARGS_nand2_1   := nand --inputs 2 --wn 0.84 --wp 0.84 --l 0.15
ARGS_nand3_1   := nand --inputs 3 --wn 1.26 --wp 0.84 --l 0.15
ARGS_flop      := flop --wn 0.84 --wp 0.84 --l 0.15
ARGS_sync2     := sync2 --wn 0.84 --wp 0.84 --l 0.15
ARGS_pairp_w4_m4     := pair --type p --w 4 --l 0.5 --m 4 --dummies 2 --ring
ARGS_pair_w5_m8      := pair --w 5 --l 1.5 --m 8 --dummies 2 --ring
ARGS_mirror          := mirror --w 2 --l 1 --m 2 --ratio 4 --dummies 2 --ring
ARGS_centroid_w1_m8  := centroid --w 1 --l 0.15 --m 8 --rows 2 --dummies 2 --ring
ARGS_centroid_w4_m16 := centroid --w 4 --l 1 --m 16 --rows 4 --dummies 2

# resistor, MiM and PNP cells, signed off with parasitics "c"
ARGS_mim_w5          := mim --w 5 --l 5
ARGS_mim_w20_l10     := mim --w 20 --l 10
ARGS_cpair_w5_r1     := cpair --w 5 --l 5 --ratio 1
ARGS_cpair_w4_r2     := cpair --w 4 --l 4 --ratio 2
ARGS_pnp             := pnp
ARGS_pnp_r8          := pnp --ratio 8
ARGS_res_w035_l10    := res --w 0.35 --l 10
ARGS_res_w141_l20_s4 := res --w 1.41 --l 20 --segments 4
ARGS_rpair_w141_r4   := rpair --w 1.41 --l 5 --ratio 4 --dummies 2
ARGS_rpair_w069_r2   := rpair --w 0.69 --l 10 --ratio 2 --dummies 2

# The user's first two lines, as typed, which signoff/prims.toml judges as pair and pair_gr
USER_PAIR := prim pair --w 4 --l 0.5 --m 4 --dummies 2 --ring -o build/pair
USER_RING := prim ring --around build/pair --kind p+ -o build/pair_gr
USER_FILES := $(foreach c,pair pair_gr,build/$(c)/$(c).gds build/$(c)/$(c).spice build/$(c)/$(c).json)

# the NOC as signed off: --cload 1p gives the default drive of 8
NOC_ARGS := noc --fclk 20e6 --cload 1p --delay-stages 4

# Corners of the generator's range, signed off for DRC, LVS and PEX with no bench.
# Each has a name of its own, so that its subcells differ from the default NOC's.
NOC_SIZES := noc_d2_f1 noc_d16_f32
ARGS_noc_d2_f1   := noc --fclk 20e6 --delay-stages 2 --drive 1
ARGS_noc_d16_f32 := noc --fclk 20e6 --delay-stages 16 --drive 32
NOC_FILES := $(foreach c,noc $(NOC_SIZES),build/$(c)/$(c).gds build/$(c)/$(c).spice build/$(c)/$(c).json)

all: prims noc

prims: $(foreach c,$(PRIMS),build/prims/$(c)/$(c).gds build/prims/$(c)/$(c).spice build/prims/$(c)/$(c).json) $(USER_FILES)

# Write the stamp last, so that a half-made venv is made again.
$(STAMP): pyproject.toml
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install -e '.[test]'
	touch $@

# Hdl21 7.0.0 pins pydantic 2.6 and needs Python 3.12 or older, so it gets a venv of its
# own. HDL21_PYTHON is the first of python3, python3.12 and python3.11 that runs as 3.11 or
# 3.12 (natep needs 3.11), else python3, and can be set on the make line.
HDL21_VENV     := .venv-hdl21
HDL21_STAMP    := $(HDL21_VENV)/.stamp
HDL21_REASON   := $(HDL21_VENV)/reason
HDL21_VERSIONS := 3.11 3.12
HDL21_RELEASE  := 7.0.0
hdl21_runs = $(filter $(HDL21_VERSIONS),$(shell $(1) -c 'import sys; print("%d.%d" % sys.version_info[:2])' 2>/dev/null))
HDL21_PYTHON ?= $(or $(firstword $(foreach python,python3 python3.12 python3.11,$(if $(call hdl21_runs,$(python)),$(python)))),python3)

# Remove any old venv first and stamp only after the import works, so that a half-made
# venv is made again. Where the venv cannot be made, leave no stamp, so that the next make
# tries again, and leave the reason where natep reads it, so that the cells record it.
# pip lists every version that it ignored for the Python, and only the release wanted is kept.
$(HDL21_STAMP):
	rm -rf $(HDL21_VENV)
	@python='$(HDL21_PYTHON)'; errors=$$(mktemp); \
	if ! command -v "$$python" >/dev/null; then \
	    echo "not found" >$$errors; \
	elif "$$python" -m venv $(HDL21_VENV) >>$$errors 2>&1 \
	        && $(HDL21_VENV)/bin/pip install hdl21==$(HDL21_RELEASE) sky130-hdl21==$(HDL21_RELEASE) 2>>$$errors \
	        && $(HDL21_VENV)/bin/python -c "import hdl21, sky130_hdl21" 2>>$$errors; then \
	    cat $$errors >&2; rm -f $$errors; touch $@; exit 0; \
	fi; \
	reason=$$( { grep -i -m1 'different python' $$errors; grep '^ERROR' $$errors | tail -n1; \
	             grep . $$errors | tail -n1; echo 'no message'; } | head -n1 \
	           | sed 's/version: .*\($(HDL21_RELEASE) Requires-Python[^;]*\).*/version: \1/'); \
	rm -rf $$errors $(HDL21_VENV); mkdir -p $(HDL21_VENV); \
	echo "HDL21_PYTHON=$$python: $$reason" >$(HDL21_REASON); \
	echo "$(HDL21_VENV) not made, so the cells use the plain netlister: $$(cat $(HDL21_REASON))" >&2

# hdl21 once the venv is stamped, which never falls back, and auto while it is not
NETLISTER = $(shell test -f $(HDL21_STAMP) && echo hdl21 || echo auto)

# one natep run writes all three files (grouped target)
define CELL
build/prims/$(1)/$(1).gds build/prims/$(1)/$(1).spice build/prims/$(1)/$(1).json &: $(STAMP) $(HDL21_STAMP) $(SRC)
	mkdir -p build/prims
	$(NATEP) prim $(ARGS_$(1)) --name $(1) --netlister $$(NETLISTER) -o build/prims/$(1)
endef
$(foreach c,$(PRIMS),$(eval $(call CELL,$(c))))

build/pair/pair.gds build/pair/pair.spice build/pair/pair.json &: $(STAMP) $(HDL21_STAMP) $(SRC)
	$(NATEP) $(USER_PAIR)

build/pair_gr/pair_gr.gds build/pair_gr/pair_gr.spice build/pair_gr/pair_gr.json &: build/pair/pair.gds build/pair/pair.json $(STAMP) $(HDL21_STAMP) $(SRC)
	$(NATEP) $(USER_RING)

noc: $(NOC_FILES)

build/noc/noc.gds build/noc/noc.spice build/noc/noc.json &: $(STAMP) $(HDL21_STAMP) $(SRC)
	mkdir -p build
	$(NATEP) block $(NOC_ARGS) --netlister $(NETLISTER) -o build/noc

define NOC_SIZE
build/$(1)/$(1).gds build/$(1)/$(1).spice build/$(1)/$(1).json &: $(STAMP) $(HDL21_STAMP) $(SRC)
	mkdir -p build
	$(NATEP) block $(ARGS_$(1)) --name $(1) --netlister $$(NETLISTER) -o build/$(1)
endef
$(foreach c,$(NOC_SIZES),$(eval $(call NOC_SIZE,$(c))))

# sign-offs run together, each one's output kept in one piece
SIGNOFFS := prims noc

.PHONY: $(addprefix signoff-,$(SIGNOFFS))

# Run pytest beside the sign-offs, because it runs one test at a time and would leave a
# core idle, and print the pending list whether or not anything failed
test: all
	@status=0; $(MAKE) --no-print-directory -j -O pytest signoffs || status=$$?; \
	echo; echo "== signoff/pending: items not met yet =="; cat signoff/pending; exit $$status

pytest:
	$(PY) -m pytest -q tests

# A static pattern rule, because make finds no implicit rule for a phony target
signoffs: $(addprefix signoff-,$(SIGNOFFS))

# The venv's bin leads PATH, because a fault of the NOC runs natep check
$(addprefix signoff-,$(SIGNOFFS)): signoff-%:
	PATH="$(CURDIR)/$(VENV)/bin:$$PATH" signoff run signoff/$*.toml

# the NOC's sign-off also judges the size corners
signoff-noc: noc

clean:
	rm -rf build
