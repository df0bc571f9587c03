# lilmatch build and checks

PYTHON ?= python3
BUILD ?= build
STAMP := $(BUILD)/.installed

.PHONY: all install build check test signoff clean

all: build

$(STAMP): pyproject.toml
	$(PYTHON) -m pip install --no-cache-dir --disable-pip-version-check -q -e ".[test]"
	mkdir -p $(BUILD) && touch $@

install: $(STAMP)

build: $(STAMP)
	$(PYTHON) -m lilmatch.build --out $(BUILD)

test: build
	$(PYTHON) -m pytest -v tests

signoff: build
	signoff run signoff/vdl_fine.toml

check: test signoff

clean:
	rm -rf $(BUILD) spec
