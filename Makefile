# lilmatch build and checks

PYTHON ?= python3
BUILD ?= build
STAMP := $(BUILD)/.installed

.PHONY: all install build check test signoff floorplan sweep clean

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

CONFIGS := vdl_fine primitives

signoff: build
	@for config in $(CONFIGS); do \
	  start=$$(date +%s); \
	  signoff run signoff/$$config.toml || exit 1; \
	  echo "signoff: $$config took $$(( $$(date +%s) - start )) s"; \
	  if [ $$config = vdl_fine ]; then \
	    $(PYTHON) -m lilmatch.model_yield build/signoff/vdl_fine/report.json signoff/pending || exit 1; \
	  fi; \
	done

check: test signoff

clean:
	rm -rf $(BUILD) spec
