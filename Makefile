# Output buffer build, tests and sign-off

SHELL := /bin/bash
PYTHON ?= python3
SPEC ?= spec/outbuf.toml
OUT ?= build/outbuf
SIGNOFF_RUN = set -o pipefail; signoff run signoff/outbuf.toml | tee build/signoff.txt

.PHONY: all install size test check signoff pulse vddio-first lock clean

all: size

install: build/.installed

build/.installed: pyproject.toml
	$(PYTHON) -m pip install -q -e ".[test]"
	mkdir -p build && touch $@

size: install
	$(PYTHON) -m cocoa_drive size $(SPEC) --out $(OUT)

test: install
	$(PYTHON) -m pytest -q tests

signoff: size
	$(SIGNOFF_RUN)

# size once, then test, check the sense gates, sign off and compare
check: size
	@echo "== unit tests ($$(date -u +%T))"
	$(PYTHON) -m pytest -q tests
	@echo "== sense gates ($$(date -u +%T))"
	$(PYTHON) -m cocoa_drive sense $(OUT)/netlist/driver.spice
	@echo "== signoff run ($$(date -u +%T))"
	$(SIGNOFF_RUN)
	@echo "== crowbar against the hand value ($$(date -u +%T))"
	$(PYTHON) -m cocoa_drive compare $(OUT) build/signoff/outbuf/report.json
	@echo "open items (signoff/pending):"
	@grep -vE '^\s*(#|$$)' signoff/pending || echo "  none"

pulse: size
	signoff sim signoff/driver_runs.toml pulse --corner tt --at vddio_nom=1.8,3.3
	signoff sim signoff/driver_runs.toml pulse --corner ss_0C_lo --at vddio_nom=1.8,3.3

vddio-first: size
	signoff sim signoff/driver_runs.toml vddio_first --at vddio_nom=1.8,3.3

lock:
	rsync -rl --exclude pending ../shared/lock/ .

clean:
	rm -rf build
