# lilmatch build and checks

SHELL := /bin/bash
PYTHON ?= python3
BUILD ?= build
STAMP := $(BUILD)/.installed

.PHONY: all install build check test signoff signoff-built floorplan sweep clean

all: build

$(STAMP): pyproject.toml
	$(PYTHON) -m pip install --no-cache-dir --disable-pip-version-check -q -e ".[test]"
	mkdir -p $(BUILD) && touch $@

install: $(STAMP)

build: $(STAMP)
	$(PYTHON) -m lilmatch.build --out $(BUILD)

test: build
	$(PYTHON) -m pytest -v tests

floorplan: build
	$(PYTHON) doc/vdl_fine_floorplan.py

# Sweep the extracted fine stage at tt on the GDS of the last build, without building first
SWEEP_JOBS ?= 4

sweep:
	$(PYTHON) benches/sweep.py --jobs $(SWEEP_JOBS)
	$(PYTHON) doc/vdl_fine_transfer.py

CONFIGS := vdl_fine primitives bandgap

signoff: build
	@$(MAKE) --no-print-directory signoff-built

# Sign off what the last build left, without building again
signoff-built:
	@for config in $(CONFIGS); do \
	  start=$$(date +%s); \
	  signoff run signoff/$$config.toml || exit 1; \
	  echo "signoff: $$config took $$(( $$(date +%s) - start )) s"; \
	  if [ $$config = vdl_fine ]; then \
	    $(PYTHON) -m lilmatch.model_yield build/signoff/vdl_fine/report.json signoff/pending || exit 1; \
	  fi; \
	done

# Run the tests beside the sign-off, because pytest runs on one core and the sign-off can use the other
check: build
	@set -o pipefail; ( $(PYTHON) -m pytest -v tests 2>&1 | sed -u 's/^/test: /' ) & tests=$$!; \
	  $(MAKE) --no-print-directory signoff-built; signed=$$?; \
	  wait $$tests; tested=$$?; \
	  echo "check: tests exited with $$tested, sign-off with $$signed"; \
	  [ $$tested -eq 0 ] && [ $$signed -eq 0 ]

clean:
	rm -rf $(BUILD) spec
