PYTHON ?= python3
CONFIG := signoff/kurib.toml

.PHONY: all run check setup test signoff gmid gmid-check crossings clean

all: check

# whole circuit at the typical corner, lane currents printed
run:
	signoff sim $(CONFIG) function --corner tt

check: test gmid-check signoff

setup:
	$(PYTHON) -m pip install -q --disable-pip-version-check -r requirements.txt

test: setup
	$(PYTHON) -m pytest -q

signoff:
	@echo "Open items (signoff/pending):"
	@grep -v '^\s*\(#\|$$\)' signoff/pending
	signoff run $(CONFIG)

gmid: setup
	$(PYTHON) gmid/sweep.py --out gmid/tables

# the committed tables must be what the script makes from the kit now
gmid-check: setup
	$(PYTHON) gmid/sweep.py --out build/gmid
	diff -r gmid/tables build/gmid

# once outside CI: ff at 1.08 V and ss at 105 C
crossings:
	scripts/crossings.sh

clean:
	rm -rf build .pytest_cache
