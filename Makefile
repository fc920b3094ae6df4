# lufhr8: I/Q harmonic-rejection down-conversion mixer, IHP SG13G2.
#   make sim     the whole mixer at typical (three-tone transient): gain, HR3, HR5
#   make test    unit tests of the measurement code and model, then the whole sign-off
#   make layout  draws the tca_array layout (build/gds/tca_array.gds, gdstk)
#   make extracted  extracts it and merges each node's units (build/extracted/tca_array_merged.spice)
#   make tables  gm/ID and inverter delay tables of the kit's sg13_lv devices (sizing), and docs/gmid.png
PYTHON ?= python3
CONFIG := signoff/lufhr8.toml
PIP_PINS := numpy==2.4.6 pytest==8.3.4 matplotlib==3.10.8 gdstk==0.9.61

.PHONY: deps sim test unit signoff tables lock layout extracted

deps:
	@$(PYTHON) -c "import numpy, pytest, matplotlib, gdstk" 2>/dev/null || $(PYTHON) -m pip install -q $(PIP_PINS)

sim: deps
	signoff sim $(CONFIG) mixer --corner tt

unit: deps
	$(PYTHON) -m pytest -q tests

signoff: deps layout extracted
	signoff run $(CONFIG)

test: unit signoff

layout: deps
	$(PYTHON) layout/tca_array.py build/gds/tca_array.gds

extracted: layout
	signoff extract signoff/tca_array.toml tca_array
	$(PYTHON) tools/merge_array.py build/extracted/tca_array.spice build/extracted/tca_array_merged.spice

tables: deps
	$(PYTHON) tools/gmid_tables.py
	$(PYTHON) tools/delay_tables.py

lock:
	rsync -rl --exclude pending ../shared/lock/ .
