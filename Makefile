# lufhr8: I/Q harmonic-rejection down-conversion mixer, IHP SG13G2.
#   make sim     the whole mixer at typical (three-tone transient): gain, HR3, HR5
#   make test    unit tests of the measurement code and model, then the whole sign-off
#   make tables  gm/ID tables of the kit's sg13_lv devices (sizing), and docs/gmid.png
#   make record-ss-cold-bcs   the mixer at ss, 1.08 V, -20 C with rsil bcs (outside the four corners)
PYTHON ?= python3
CONFIG := signoff/lufhr8.toml
PIP_PINS := scipy==1.16.3 pytest==8.3.4 matplotlib==3.10.8

.PHONY: deps sim test unit signoff tables lock record-ss-cold-bcs

deps:
	@$(PYTHON) -c "import numpy, scipy, pytest, matplotlib" 2>/dev/null || $(PYTHON) -m pip install -q $(PIP_PINS)

sim: deps
	signoff sim $(CONFIG) mixer --corner tt

unit: deps
	$(PYTHON) -m pytest -q tests

signoff: deps
	signoff run $(CONFIG)

test: unit signoff

tables: deps
	$(PYTHON) tools/gmid_tables.py

lock:
	rsync -rl --exclude pending ../shared/lock/ .
