# cocoa-drive: size, lay out and sign off the output buffer

SHELL := /bin/bash
PYTHON ?= python3
SPEC ?= spec/outbuf.toml
OUT ?= build/outbuf

.PHONY: all install size test check signoff lock clean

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
	set -o pipefail; signoff run signoff/outbuf.toml | tee build/signoff.txt

check: size
	$(PYTHON) -m pytest -q tests
	$(MAKE) --no-print-directory signoff
	$(PYTHON) -m cocoa_drive compare $(OUT) build/signoff/outbuf/report.json
	@echo "open items (signoff/pending):"
	@grep -vE '^\s*(#|$$)' signoff/pending || echo "  none"

lock:
	rsync -rl --exclude pending ../shared/lock/ .

clean:
	rm -rf build
