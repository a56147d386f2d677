PYTHON ?= python3
VENV := .venv
PY := $(VENV)/bin/python
CORNER ?= tt

.PHONY: setup test logic loop signoff clean

$(PY): requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(PY) -m pip install --no-cache-dir --quiet -r requirements.txt
	touch $(PY)

setup: $(PY)

test: $(PY)
	$(PY) -m pytest -q tests

logic: $(PY)
	$(PY) -m pytest -q tests/test_logic.py

# one bench at one corner while working
loop: $(PY)
	PATH=$(abspath $(VENV))/bin:$$PATH signoff sim signoff/pll.toml loop --corner $(CORNER)

signoff: $(PY)
	PATH=$(abspath $(VENV))/bin:$$PATH signoff run signoff/pll.toml

clean:
	rm -rf build $(VENV)
