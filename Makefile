SHELL := /bin/bash
KITS := sky130 sg13g2
PYTHON ?= python3
BUILD := build

# the package is taken from this tree, so a patched copy builds its own generators
export PYTHONPATH := $(CURDIR)$(if $(PYTHONPATH),:$(PYTHONPATH))

.PHONY: all build $(addprefix build-,$(KITS)) signoff $(addprefix signoff-,$(KITS)) test pytest lock pending clean

all: signoff

build: $(addprefix build-,$(KITS))

$(addprefix build-,$(KITS)): build-%:
	$(PYTHON) -m centroidcells build --kit $* --root $(BUILD)

signoff: $(addprefix signoff-,$(KITS))

# signoff ends on SIGNOFF FAIL or ERROR with a non-zero exit, which stops make
$(addprefix signoff-,$(KITS)): signoff-%: build-%
	@start=$$(date +%s); signoff run signoff/$*.toml; status=$$?; \
	echo "stage signoff $*: $$(( $$(date +%s) - start )) s"; exit $$status

pytest:
	@start=$$(date +%s); $(PYTHON) -m pytest -q; status=$$?; \
	echo "stage pytest: $$(( $$(date +%s) - start )) s"; exit $$status

test: pytest signoff pending

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

lock:
	rsync -rl --exclude pending ../shared/lock/ .

clean:
	rm -rf $(BUILD)
