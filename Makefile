# ============================================================================
# Makefile   Hoarlo build, benches and tests
# ============================================================================
PYTHON  ?= python3
CONFIG  := signoff/hoarlo.toml
CORNER  ?= typical
BENCH   ?= loop

.PHONY: setup build pytest test loop sim plots clean

# ----------------------------------------------------------------------------
# Set-up and build
# ----------------------------------------------------------------------------
setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

build: setup
	$(PYTHON) -m compileall -q hoarlo
	signoff validate $(CONFIG)

# ----------------------------------------------------------------------------
# Main job: the whole transistor loop at one corner
# ----------------------------------------------------------------------------
loop: build
	signoff sim $(CONFIG) loop --corner $(CORNER)

sim: build
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# ----------------------------------------------------------------------------
# Tests: Python measurements, then the whole sign-off run
# ----------------------------------------------------------------------------
pytest: setup
	$(PYTHON) -m pytest -q tests

test: build pytest
	@echo "Open items (signoff/pending):"
	@cat signoff/pending
	signoff run $(CONFIG)

clean:
	rm -rf build
