# Output buffer build, tests and sign-off

SHELL := /bin/bash
PYTHON ?= python3
VENV := build/venv
VENV_PYTHON := $(VENV)/bin/python
SPEC ?= spec/outbuf.toml
OUT ?= build/outbuf
SIGNOFF_RUN = set -o pipefail; signoff run signoff/outbuf.toml | tee build/signoff.txt

# Put the venv first on PATH for every recipe, because signoff runs the bench
# commands and the fault builds by name (python3 -m cocoa_drive, make size).
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: all install size test check signoff pulse vddio-first oe-settled oe-skew toggle lock clean
.DELETE_ON_ERROR:

all: size

install: build/.installed

# make the venv again whenever pyproject.toml changes
$(VENV)/pyvenv.cfg: pyproject.toml
	rm -rf $(VENV)
	$(PYTHON) -m venv $(VENV)

build/.installed: $(VENV)/pyvenv.cfg
	$(VENV_PYTHON) -m pip install -q --disable-pip-version-check -e ".[test]"
	touch $@

size: install
	$(VENV_PYTHON) -m cocoa_drive size $(SPEC) --out $(OUT)

test: install
	$(VENV_PYTHON) -m pytest -q tests

signoff: size
	$(SIGNOFF_RUN)

# size once, then test, check the sense gates, sign off and compare
check: size
	@echo "== unit tests ($$(date -u +%T))"
	$(VENV_PYTHON) -m pytest -q tests
	@echo "== sense gates ($$(date -u +%T))"
	$(VENV_PYTHON) -m cocoa_drive sense $(OUT)/netlist/driver.spice
	@echo "== signoff run ($$(date -u +%T))"
	$(SIGNOFF_RUN)
	@echo "== crowbar against the hand value ($$(date -u +%T))"
	$(VENV_PYTHON) -m cocoa_drive compare $(OUT) build/signoff/outbuf/report.json
	@echo "open items (signoff/pending):"
	@grep -vE '^\s*(#|$$)' signoff/pending || echo "  none"

pulse: size
	signoff sim signoff/driver_runs.toml pulse --corner tt --at vddio_nom=1.8,3.3
	signoff sim signoff/driver_runs.toml pulse --corner ss_0C_lo --at vddio_nom=1.8,3.3

vddio-first: size
	signoff sim signoff/driver_runs.toml vddio_first --at vddio_nom=1.8,3.3

# OE-off current of a long settled transient beside the operating point, at the hottest
# corner with the most leakage
oe-settled: size
	signoff sim signoff/driver_runs.toml enable_settled --corner ff_100C_hi --at vddio_nom=1.8,3.3

oe-skew: size
	signoff sim signoff/driver_runs.toml enable_skew --at vddio_nom=1.8,3.3

# Toggle at the corners with the most leg current: ff_0C_hi has the fast codes, which put each
# side's current on the fewest fingers, and sf_0C_hi carries the most mean current.
toggle: size
	signoff sim signoff/driver_runs.toml toggle --corner ff_0C_hi,sf_0C_hi --at vddio_nom=1.8,3.3 \
		--at rate_mbps=50,100,110,120,200,400

lock:
	rsync -rl --exclude pending ../shared/lock/ .

clean:
	rm -rf build cocoa_drive.egg-info
