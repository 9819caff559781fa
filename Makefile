SHELL := /bin/bash
KITS := sky130 sg13g2
VENV := .venv
BUILD := build

# the project's own environment comes first, so signoff's fault commands find it too
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
PYTHON ?= python3

# the package is taken from this tree, so a patched copy builds its own generators
export PYTHONPATH := $(CURDIR)$(if $(PYTHONPATH),:$(PYTHONPATH))

.PHONY: all venv build $(addprefix build-,$(KITS)) $(addprefix build-defaults-,$(KITS)) signoff $(addprefix signoff-,$(KITS)) test pytest headroom rings $(addprefix rings-,$(KITS)) pictures crossings crossings-extracted mc-full attempts lock pending clean

all: signoff

# reuses any python that already has the package's imports, and makes .venv otherwise
venv:
	@$(PYTHON) -c 'import jinja2, numpy, scipy, spicelib, klayout.db, pytest' 2>/dev/null || { \
	    base=$$(PATH=$${PATH#$(CURDIR)/$(VENV)/bin:} command -v python3) && \
	    "$$base" -m venv $(VENV) && \
	    $(VENV)/bin/python -m pip install -q --disable-pip-version-check -e ".[test]"; }

build: $(addprefix build-,$(KITS))

# the default cells at the channel's sizes and the size grid beside them
$(addprefix build-,$(KITS)): build-%: venv
	$(PYTHON) -m centroidcells build --kit $* --list grid/$*.toml --root $(BUILD)

# the default cells, the channel and the benches alone: the planted faults rebuild these over a copy of the
# whole build, since each fault shows on a default cell and the grid's GDS stays as the clean build left it
$(addprefix build-defaults-,$(KITS)): build-defaults-%: venv
	$(PYTHON) -m centroidcells build --kit $* --root $(BUILD)

signoff: $(addprefix signoff-,$(KITS))

# the channel's behavioural model, which signoff loads into every simulation through [spice] osdi; OpenVAF writes
# no file when it fails, and a missing openvaf stops make too
$(BUILD)/veriloga/channel.osdi: veriloga/channel.va
	@mkdir -p $(@D)
	openvaf -o $@ $<

$(addprefix build-,$(KITS)): $(BUILD)/veriloga/channel.osdi

# signoff ends on SIGNOFF FAIL or ERROR with a non-zero exit, which stops make
# the stage line gives wall time and the core-seconds of signoff and every tool it starts
$(addprefix signoff-,$(KITS)): signoff-%: build-%
	@TIMEFORMAT="stage signoff $*: %0R s wall, %0U s user, %0S s sys"; \
	time { signoff run signoff/$*.toml; status=$$?; }; exit $$status

pytest: venv
	@start=$$(date +%s); $(PYTHON) -m pytest -q; status=$$?; \
	echo "stage pytest: $$(( $$(date +%s) - start )) s"; exit $$status

# the stage line gives wall time and the core-seconds of the stage and its ngspice runs
headroom: venv
	@TIMEFORMAT="stage headroom: %0R s wall, %0U s user, %0S s sys"; \
	time { $(PYTHON) -m centroidcells headroom --root $(BUILD)/headroom --report doc/headroom.rst; status=$$?; }; \
	exit $$status

rings: $(addprefix rings-,$(KITS))

$(addprefix rings-,$(KITS)): rings-%: build-%
	$(PYTHON) -m centroidcells.checks.rings --kit $* --list grid/$*.toml --root $(BUILD)

# layout pictures of the reference manual, drawn from the GDS of both kits
GRID_PICTURES := mirror_simple_cc_n_w1p5_l4_u4_r1x2 mirror_simple_ic_n_w1p5_l4_u4_r1x4

pictures: build
	@status=0; for kit in $(KITS); do \
	    $(PYTHON) -m centroidcells.pictures --kit $$kit --root $(BUILD) --out doc/pictures || status=1; \
	    $(PYTHON) -m centroidcells.pictures --kit $$kit --root $(BUILD) --out doc/pictures \
	        $(addprefix --cell ,$(GRID_PICTURES)) || status=1; \
	done; exit $$status

# the committed LEF of every cell that signoff/KIT.toml lists, copied from the build; signoff's rebuilt check
# compares them with the build's own
.PHONY: lef
lef: build
	@status=0; for kit in $(KITS); do \
	    $(PYTHON) -m centroidcells.lef --kit $$kit --root $(BUILD) --out lef || status=1; \
	done; exit $$status

# the committed xschem symbols of every cell that signoff/KIT.toml lists and the channel's testbench of each kit
.PHONY: symbols
symbols: venv
	$(PYTHON) -m centroidcells.symbols --out xschem

# the crossing runs of the channel, outside CI: every case of both kits runs even when one kit fails
crossings: $(addprefix build-defaults-,$(KITS))
	@start=$$(date +%s); status=0; for kit in $(KITS); do \
	    $(PYTHON) -m centroidcells.crossings --kit $$kit --root $(BUILD)/crossings || status=1; \
	done; echo "stage crossings: $$(( $$(date +%s) - start )) s"; exit $$status

# the same runs on the channel that signoff extracted, outside CI; EXTRACTED names another netlist, % for the kit
EXTRACTED ?= $(BUILD)/signoff/%/netlists/channel.spice

crossings-extracted: venv
	@start=$$(date +%s); status=0; for kit in $(KITS); do \
	    $(PYTHON) -m centroidcells.crossings --kit $$kit --extracted $(subst %,$$kit,$(EXTRACTED)) \
	        --root $(BUILD)/crossings-extracted || status=1; \
	done; echo "stage crossings-extracted: $$(( $$(date +%s) - start )) s"; exit $$status

# 500 mismatch samples of the memory, compliance and gain benches at tt, outside CI; the yields and the gain sigma
# go to doc/datasheet/mc_full_KIT.csv for the datasheets
MC_BENCHES := memory compliance gain

mc-full: $(addprefix build-defaults-,$(KITS))
	@start=$$(date +%s); status=0; for kit in $(KITS); do \
	    for bench in $(MC_BENCHES); do \
	        signoff sim signoff/$$kit.toml $$bench --corner tt --samples 500 > $(BUILD)/mc-full-$$kit-$$bench.log 2>&1 \
	            || { echo "mc-full: $$kit $$bench failed, see $(BUILD)/mc-full-$$kit-$$bench.log"; status=1; }; \
	    done; \
	    $(PYTHON) -m centroidcells.mcfull --kit $$kit --build $(BUILD) || status=1; \
	done; echo "stage mc-full: $$(( $$(date +%s) - start )) s"; exit $$status

# the candidate sizes of attempts/mirror.toml on the mirror rows, outside CI: each kit's defaults and candidates are
# built under build/attempts and run in one mirror deck by a configuration of their rows alone (doc/mirrors.rst)
ATTEMPTS := $(BUILD)/attempts

attempts: venv
	@start=$$(date +%s); status=0; for kit in $(KITS); do \
	    { $(PYTHON) -m centroidcells.attempts --kit $$kit --root $(ATTEMPTS) && \
	      signoff sim $(ATTEMPTS)/mirror_$$kit.toml mirror -j 2 --out $(ATTEMPTS)/sim/$$kit; } \
	        || { echo "attempts: $$kit failed"; status=1; }; \
	done; echo "stage attempts: $$(( $$(date +%s) - start )) s"; exit $$status

# the datasheets of both kits from the last signoff runs, outside CI; DATASHEET_CONFIG names another
# configuration (% for the kit), for example HEAD:signoff/%.toml for the one a run was made from
.PHONY: datasheet
DATASHEET_RUN ?= $(BUILD)/signoff/%
DATASHEET_CONFIG ?= signoff/%.toml

datasheet: venv
	@start=$$(date +%s); status=0; for kit in $(KITS); do \
	    $(PYTHON) -m centroidcells datasheet --kit $$kit --run $(subst %,$$kit,$(DATASHEET_RUN)) \
	        --config $(subst %,$$kit,$(DATASHEET_CONFIG)) --out doc/datasheet --work $(BUILD)/datasheet || status=1; \
	done; echo "stage datasheet: $$(( $$(date +%s) - start )) s"; exit $$status

test: pytest headroom rings signoff pending

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

lock:
	rsync -rl --exclude pending ../shared/lock/ .

clean:
	rm -rf $(BUILD)
