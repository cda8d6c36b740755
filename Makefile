# Tunvik transmitter slice: benches, tests and sign-off.

CORNER ?= tt
PYTHON ?= python3
CONFIG = signoff/tunvik.toml
PLOTS = build/plots

.PHONY: setup lane driver channel clockpath serial test unit signoff plots clean

setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check numpy scipy matplotlib pytest

# Main job: the whole transistor lane at one corner
lane: setup
	mkdir -p $(PLOTS)
	TUNVIK_PLOT_DIR=$(abspath $(PLOTS)) signoff sim $(CONFIG) lane --corner $(CORNER)

driver channel clockpath serial: setup
	mkdir -p $(PLOTS)
	TUNVIK_PLOT_DIR=$(abspath $(PLOTS)) signoff sim $(CONFIG) $@ --corner $(CORNER)

unit: setup
	$(PYTHON) -m pytest -q

signoff:
	signoff run $(CONFIG); status=$$?; \
	echo "Pending items (signoff/pending):"; cat signoff/pending; \
	exit $$status

# Everything that CI runs
test: unit
	$(MAKE) --no-print-directory signoff

clean:
	rm -rf build
