# lufhr8: I/Q harmonic-rejection down-conversion mixer, IHP SG13G2.
#   make sim     the whole mixer at typical (three-tone transient): gain, HR3, HR5
#   make test    unit tests of the measurement code and model, then the whole sign-off
#   make crossings  each block's shortest bench at four crossings outside the sign-off corners -> doc/crossings.md
#   make tables  gm/ID and inverter delay tables of the kit's sg13_lv devices (sizing), and doc/gmid.png
PYTHON ?= python3
CONFIG := signoff/lufhr8.toml
PIP_PINS := numpy==2.4.6 pytest==8.3.4 matplotlib==3.10.8

.PHONY: deps sim test unit signoff tables lock crossings

deps:
	@$(PYTHON) -c "import numpy, pytest, matplotlib" 2>/dev/null || $(PYTHON) -m pip install -q $(PIP_PINS)

sim: deps
	signoff sim $(CONFIG) mixer --corner tt

unit: deps
	$(PYTHON) -m pytest -q tests

signoff: deps
	signoff run $(CONFIG)

test: unit signoff

tables: deps
	$(PYTHON) tools/gmid_tables.py
	$(PYTHON) tools/delay_tables.py

crossings: deps
	bash tools/crossings.sh

lock:
	rsync -rl --exclude pending ../shared/lock/ .
